# Band-wide gain step, attempt 3: capacitance across the t1 branch

A schematic trial put 40 fF of ideal capacitance across each t1 branch resistor, with 12 fF a
side added at E1 and E2 for the capacitors' own parasitics, so that code 01 would gain at high
frequency as code 00 does and the first step would hold its size across the band.

It helped by 0.16 dB at ss_hot, too little to meet 1 dB, because half of the t1 branch's
resistance is its switch, which the capacitors do not bypass. The trial was not drawn.
