.subckt top in out vss
xr1 in out vss rppd l=1u
.ends top
