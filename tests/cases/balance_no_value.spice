* pair, a capacitor cut short
.subckt pair INP INN OUTP OUTN VSS
Cw0 INP VSS
Cw1 INN VSS 1f
.ends pair
