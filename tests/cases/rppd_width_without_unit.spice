.subckt top in out vss
xr1 in out vss rppd w=2 l=1
.ends top
