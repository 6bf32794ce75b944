generator start: the self-test preamble from reset to c0's sample, on the real dac
.include analog/cdac.sp
Vdd vdd 0 {vdd}
* reference pin: 50 ohm, 100 pF
Vr vr0 0 {vref}
Rr vr0 vref 50
Cr vref 0 100p
Xref vref vcm vcmw vcmi vstart 0 refdiv
Xb ib_cmp ib_ota gen_en vdd 0 bias
* comparator's bias diode
XPc ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xota vcmi vg vtri ib_ota gen_en vdd 0 ota
Xint vref vcmw vstart vg vtri p1 p2 dir irst gen_en vdd 0 scint
* the pin parked at mid-scale through 1 kohm, as in the tri bench
Rvin vin0 vin 1k
Vin vin0 0 {vref/2}
Xsam vin vtri vs tsel smpt top rep vcm vdd 0 sampler
* the real dac: when irst falls, c-1's track finds the plates as c-2's code left them, and
* the series switch of ci opens while they pull on vtri
Xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac
* controls as the controller drives them after reset, 200 ps edges: the operating point is the
* reset (tracking the pin, gen_en and tsel low, irst and dir high); c-2 from 0.1 us (gen_en and
* tsel rise), c-1 from 1.1 us (irst falls), c0 from 2.1 us, sampled at 2.25 us
Vgen gen_en 0 pwl(0 0 100.0n 0 100.2n {vdd})
Vtsel tsel 0 pwl(0 0 100.0n 0 100.2n {vdd})
Virst irst 0 pwl(0 {vdd} 1100.0n {vdd} 1100.2n 0)
Vdir dir 0 {vdd}
Vp1 p1 0 0
Vp2 p2 0 0
Vsmp smp 0 pwl(0 {vdd} 300.0n {vdd} 300.2n 0 1100.0n 0 1100.2n {vdd} 1300.0n {vdd} 1300.2n 0
+ 2100.0n 0 2100.2n {vdd})
Vsmpt smpt 0 pwl(0 {vdd} 250.0n {vdd} 250.2n 0 1100.0n 0 1100.2n {vdd} 1250.0n {vdd} 1250.2n 0
+ 2100.0n 0 2100.2n {vdd} 2250.0n {vdd} 2250.2n 0)
* bits one trial an edge from ph2, as the sar sets them: c-2 converts the reset level, 6 to
* 13 mV above its settled level 150 ns after the wake, to about 130, and c-1 the settling
* triangle to about 22; a code or two either way moves the start level by under 0.001 code
Vb7 b7 0 pwl(0 0 300.0n 0 300.2n {vdd} 1400.0n {vdd} 1400.2n 0)
Vb6 b6 0 pwl(0 0 400.0n 0 400.2n {vdd} 500.0n {vdd} 500.2n 0 1400.0n 0 1400.2n {vdd} 1500.0n {vdd} 1500.2n 0)
Vb5 b5 0 pwl(0 0 500.0n 0 500.2n {vdd} 600.0n {vdd} 600.2n 0 1500.0n 0 1500.2n {vdd} 1600.0n {vdd} 1600.2n 0)
Vb4 b4 0 pwl(0 0 600.0n 0 600.2n {vdd} 700.0n {vdd} 700.2n 0 1600.0n 0 1600.2n {vdd})
Vb3 b3 0 pwl(0 0 700.0n 0 700.2n {vdd} 800.0n {vdd} 800.2n 0 1700.0n 0 1700.2n {vdd} 1800.0n {vdd} 1800.2n 0)
Vb2 b2 0 pwl(0 0 800.0n 0 800.2n {vdd} 900.0n {vdd} 900.2n 0 1800.0n 0 1800.2n {vdd})
Vb1 b1 0 pwl(0 0 900.0n 0 900.2n {vdd} 1300.0n {vdd} 1300.2n 0 1900.0n 0 1900.2n {vdd})
Vb0 b0 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1100.0n {vdd} 1100.2n 0 2000.0n 0 2000.2n {vdd} 2100.0n {vdd} 2100.2n 0)
.tran 1n 2.3u 0 5n
.save v(vdd) v(vref) v(smpt) v(irst) v(gen_en) v(vtri) v(vstart) v(vcmw) v(vcmi) v(vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata gen_start_wave.txt v(vdd) v(vref) v(smpt) v(irst) v(gen_en) v(vtri) v(vstart) v(vcmw) v(vcmi) v(vg)
.endc
.end
