ALG Shunt VGA wake-up with VDD up 20 ns before VDDL
.param vdd_first=1
.include supply_order.inc
.end
