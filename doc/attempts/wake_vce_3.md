# Wake-up VCE, attempt 3: enables at the release of power-down, kept

Every stage is enabled when PD falls, as in the first cut, and the bias helper is an
sg13_hv_nmos follower in place of an npn13G2, which had passed 1.5 V as its base line rose from
0 V with its collector near VDD. Every bench converges with this design, so it was kept.

The helper no longer counts, and two groups remain above 1.5 V while they carry current: the
input pair while the coupling capacitors charge through RF, and the follower tails as the output
nodes, left high in power-down, come down. With the input and gain stages extracted the wake
benches read 2.01 V at tt, 2.45 V at ss_hot, 1.92 V at ss_cold and 2.13 V at ff_cold, the same
for both supply orders (`signoff run signoff/algshuntvga.toml`). The rows wake_vce,
wake_vdd_first_vce and wake_vddl_first_vce stay open with these figures.
