* hand-written test input in the form that Magic extracts a cell in: a pair with wire capacitors
.subckt pair INP INN OUTP OUTN VSS
Xq1 OUTN INP E VSS npn13g2 nx=2
Xq2 OUTP INN E VSS npn13g2 nx=2
Cw0 INP VSS 10f
Cw1 INN VSS 9.8f
Cw2 INP INN 1f
Cw3 OUTP VSS 2.0e-15
Cw4 OUTN VSS 2.4e-15
.ends pair
