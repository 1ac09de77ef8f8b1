ALG Shunt VGA wake-up with VDDL up 20 ns before VDD
.param vdd_first=0
.include supply_order.inc
.end
