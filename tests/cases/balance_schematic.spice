* pair, schematic
.subckt pair INP INN OUTP OUTN VSS
xq1 OUTN INP E VSS npn13G2 Nx=2
xq2 OUTP INN E VSS npn13G2 Nx=2
.ends pair
