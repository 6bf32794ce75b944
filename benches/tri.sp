NINTRI whole circuit: self-test triangle from reset

.include analog/nintri_analog.sp
.include analog/cdac.sp
.include benches/pins.inc

* test high from the start
vtest test 0 pwl(0 0 1u {vdd})

* input pin parked at mid-scale; the mux selects the triangle
vinsrc vin_src 0 pwl(0 0 1u {vref/2})
rin vin_src vin 1k

.include benches/controller.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nintri_cosim.vvp"] delay=100p

xana vin vref smp smpt b7 b6 b5 b4 b3 b2 b1 b0 cmpclk tsel gen_en irst p1 p2 dir cmp vdd 0
+ nintri_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(smp) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xana.vcm) v(xana.vcmw) v(xana.vcmi) v(xana.vtri)
tran 1n 19.5u 0 5n
wrdata tri_wave.txt v(vdd) v(vref) v(smp) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xana.vcm) v(xana.vcmw) v(xana.vcmi) v(xana.vtri)
.endc
.end
