* supplies and logic levels of the woken macro
vdd vdd 0 {vdd}
vddl vddl 0 {vlogic}
.include iref.inc

* gain code and sequencer state, each from a 1 kohm source
vg1 g1src 0 {vlogic*floor(gain_code/2)}
vg0 g0src 0 {vlogic*(gain_code-2*floor(gain_code/2))}
vbiason biasonsrc 0 {vlogic}
vboost boostsrc 0 0
vclamp clampsrc 0 0
rg1 g1src g1 1k
rg0 g0src g0 1k
rbiason biasonsrc bias_on 1k
rboost boostsrc boost 1k
rclamp clampsrc clamp 1k
