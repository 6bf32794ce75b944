* nintri analog core: connects the leaf cells only
.subckt nintri_analog vin vref smp smpt b7 b6 b5 b4 b3 b2 b1 b0 cmpclk tsel gen_en irst p1 p2 dir
+ cmp vdd vss
xref vref vcm vcmw vcmi vstart vss refdiv
xbias ib_cmp ib_ota gen_en vdd vss bias
xsampler vin vtri vs tsel smpt top rep vcm vdd vss sampler
xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd vss cdac
xcmp rep top cmpclk ib_cmp cmp vdd vss comparator
xota vcmi vg vtri ib_ota gen_en vdd vss ota
xint vref vcmw vstart vg vtri p1 p2 dir irst gen_en vdd vss scint

* wire loads between the cells
cw_vtri vtri vss 20f
cw_vcm vcm vss 15f
cw_vcmi vcmi vss 10f
cw_vcmw vcmw vss 10f
cw_vstart vstart vss 5f
cw_vs vs vss 25f
cw_ibc ib_cmp vss 10f
cw_ibo ib_ota vss 10f
.ends
