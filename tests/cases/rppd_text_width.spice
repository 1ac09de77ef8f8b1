.subckt top in out vss
xr1 in out vss rppd w=wide l=1u
.ends top
