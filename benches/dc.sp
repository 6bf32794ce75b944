NINTRI whole circuit: eight DC inputs in conversion mode

.include analog/nintri_analog.sp
.include analog/cdac.sp
.include benches/pins.inc

* test low
vtest test 0 0

* eight code centres from 2 % to 98 % of full scale, each held for one conversion;
* the first conversion starts at 5.3 us and samples at 150 ns into it
.param lsb = {vref/256}
vinsrc vin_src 0 pwl(0 {(5+0.5)*lsb}
+ 5.8u {(5+0.5)*lsb} 5.81u {(40+0.5)*lsb}
+ 6.8u {(40+0.5)*lsb} 6.81u {(76+0.5)*lsb}
+ 7.8u {(76+0.5)*lsb} 7.81u {(111+0.5)*lsb}
+ 8.8u {(111+0.5)*lsb} 8.81u {(146+0.5)*lsb}
+ 9.8u {(146+0.5)*lsb} 9.81u {(181+0.5)*lsb}
+ 10.8u {(181+0.5)*lsb} 10.81u {(216+0.5)*lsb}
+ 11.8u {(216+0.5)*lsb} 11.81u {(251+0.5)*lsb})
rin vin_src vin 1k

.include benches/controller.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nintri_cosim.vvp"] delay=100p

xana vin vref smp smpt b7 b6 b5 b4 b3 b2 b1 b0 cmpclk tsel gen_en irst p1 p2 dir cmp vdd 0
+ nintri_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin_src) v(vref_src) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vsup)
tran 1n 13.5u 0 5n
meas tran idd_avg avg i(vsup) from=8.3u to=13.3u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
wrdata dc_wave.txt v(vdd) v(vin_src) v(vref_src) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
