* reference current, a pmos mirror output from its own supply
* the ideal source stands for the chip's ptat generator, 100 uA at 27 C
vrefsupply refsupply 0 {vdd}
bptat refgate 0 i=100u*(temper+273.15)/300.15
xrefdiode refgate refgate refsupply refsupply sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrefout irefout refgate refsupply refsupply sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
viref irefout iref 0
