NINTRI whole circuit: full-scale input steps both ways, levels a quarter LSB from transitions

.include analog/nintri_analog.sp
.include analog/cdac.sp
.include benches/pins.inc

* test low
vtest test 0 0

* one level a conversion; conversion k starts at 5.3 + k us and samples 150 ns into it.
* eight at the bottom (0.75 and 1.25 LSB: codes 0 and 1) while vcm settles from power-up,
* eight at the top (254.25 first, then 255.25 and 254.75: 254 and 255), eight at the bottom
* again, then a quarter LSB either side of the 128, 64 and 192 transitions. The first
* conversion after each full-scale step sits a quarter LSB on the side that vcm's slew
* pushes it to: vcm falls after the step up and pulls vs down through the source, and rises
* after the step down
* klu: the same codes as sparse at ss_cold, at 60 % of its cpu time
.options klu
.param lsb = {vref/256}
vinsrc vin_src 0 pwl(0 {0.75*lsb} 5.80u {0.75*lsb} 5.81u {1.25*lsb}
+ 6.80u {1.25*lsb} 6.81u {0.75*lsb} 7.80u {0.75*lsb} 7.81u {1.25*lsb}
+ 8.80u {1.25*lsb} 8.81u {0.75*lsb} 9.80u {0.75*lsb} 9.81u {1.25*lsb}
+ 10.80u {1.25*lsb} 10.81u {0.75*lsb} 11.80u {0.75*lsb} 11.81u {1.25*lsb}
+ 12.80u {1.25*lsb} 12.81u {254.25*lsb} 13.80u {254.25*lsb} 13.81u {255.25*lsb}
+ 14.80u {255.25*lsb} 14.81u {254.75*lsb} 15.80u {254.75*lsb} 15.81u {255.25*lsb}
+ 16.80u {255.25*lsb} 16.81u {254.75*lsb} 17.80u {254.75*lsb} 17.81u {255.25*lsb}
+ 18.80u {255.25*lsb} 18.81u {254.75*lsb} 19.80u {254.75*lsb} 19.81u {255.25*lsb}
+ 20.80u {255.25*lsb} 20.81u {0.75*lsb} 21.80u {0.75*lsb} 21.81u {1.25*lsb}
+ 22.80u {1.25*lsb} 22.81u {0.75*lsb} 23.80u {0.75*lsb} 23.81u {1.25*lsb}
+ 24.80u {1.25*lsb} 24.81u {0.75*lsb} 25.80u {0.75*lsb} 25.81u {1.25*lsb}
+ 26.80u {1.25*lsb} 26.81u {0.75*lsb} 27.80u {0.75*lsb} 27.81u {1.25*lsb}
+ 28.80u {1.25*lsb} 28.81u {127.75*lsb} 29.80u {127.75*lsb} 29.81u {128.25*lsb}
+ 30.80u {128.25*lsb} 30.81u {63.75*lsb} 31.80u {63.75*lsb} 31.81u {64.25*lsb}
+ 32.80u {64.25*lsb} 32.81u {191.75*lsb} 33.80u {191.75*lsb} 33.81u {192.25*lsb})
rin vin_src vin 1k

.include benches/controller.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nintri_cosim.vvp"] delay=100p

xana vin vref smp smpt b7 b6 b5 b4 b3 b2 b1 b0 cmpclk tsel gen_en irst p1 p2 dir cmp vdd 0
+ nintri_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin_src) v(vref_src) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xana.vcm)
tran 1n 35.5u 0 5n
wrdata dc_steps_wave.txt v(vdd) v(vin_src) v(vref_src) v(smpt) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xana.vcm)
.endc
.end
