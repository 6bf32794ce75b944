generator start: one conversion of the pin, the self-test preamble and c0
.include analog/cdac.sp
* references, bias, ota, integrator, sampler and dac; controls as the controller drives them,
* 200 ps edges. vdd and vref ramp in 1 us; conversions start at 5.3 us, as after a reset
* released at 5.02 us: the pin's conversion (test low), c-2 (gen_en and tsel rise, irst high),
* c-1 (irst falls at 7.3 us), c0 sampled at 8.45 us
.param vpin = 0
Vdd vdd 0 pwl(0 0 1u {vdd})
* reference pin: 50 ohm, 100 pF
Vr vr0 0 pwl(0 0 1u {vref})
Rr vr0 vref 50
Cr vref 0 100p
* input pin through 1 kohm
Vin vin0 0 {vpin}
Rvin vin0 vin 1k
Xref vref vcm vcmw vcmi vstart 0 refdiv
Xb ib_cmp ib_ota gen_en vdd 0 bias
* comparator's bias diode
XPc ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xota vcmi vg vtri ib_ota gen_en vdd 0 ota
Xint vref vcmw vstart vg vtri p1 p2 dir irst gen_en vdd 0 scint
Xsam vin vtri vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac
* controls; in reset the controller tracks (smp, smpt high) with irst and dir high
Vgen gen_en 0 pwl(0 0 6300.0n 0 6300.2n {vdd})
Vtsel tsel 0 pwl(0 0 6300.0n 0 6300.2n {vdd})
Virst irst 0 pwl(0 0 1u {vdd} 7300.0n {vdd} 7300.2n 0)
Vdir dir 0 pwl(0 0 1u {vdd})
Vp1 p1 0 0
Vp2 p2 0 0
Vsmp smp 0 pwl(0 0 1u {vdd} 5500.0n {vdd} 5500.2n 0 6300.0n 0 6300.2n {vdd} 6500.0n {vdd} 6500.2n 0
+ 7300.0n 0 7300.2n {vdd} 7500.0n {vdd} 7500.2n 0 8300.0n 0 8300.2n {vdd})
Vsmpt smpt 0 pwl(0 0 1u {vdd} 5450.0n {vdd} 5450.2n 0 6300.0n 0 6300.2n {vdd} 6450.0n {vdd} 6450.2n 0
+ 7300.0n 0 7300.2n {vdd} 7450.0n {vdd} 7450.2n 0 8300.0n 0 8300.2n {vdd} 8450.0n {vdd} 8450.2n 0)
* bits: the pin's code, then 129 (c-2 samples the reset output, vcmi) and 21 (c-1 samples vstart)
.param cpin = {min(max(floor(256*vpin/vref), 0), 255)}
.param bp7 = {floor(cpin/128) - 2*floor(cpin/256)}
.param bp6 = {floor(cpin/64) - 2*floor(cpin/128)}
.param bp5 = {floor(cpin/32) - 2*floor(cpin/64)}
.param bp4 = {floor(cpin/16) - 2*floor(cpin/32)}
.param bp3 = {floor(cpin/8) - 2*floor(cpin/16)}
.param bp2 = {floor(cpin/4) - 2*floor(cpin/8)}
.param bp1 = {floor(cpin/2) - 2*floor(cpin/4)}
.param bp0 = {cpin - 2*floor(cpin/2)}
Vb7 b7 0 pwl(0.0n 0 5500.0n 0 5500.2n {vdd} 5600.0n {vdd} 5600.2n {vdd*bp7} 6500.0n {vdd*bp7} 6500.2n {vdd} 6600.0n {vdd} 6600.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 7600.0n {vdd} 7600.2n 0)
Vb6 b6 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 5600.0n 0 5600.2n {vdd} 5700.0n {vdd} 5700.2n {vdd*bp6} 6500.0n {vdd*bp6} 6500.2n 0 6600.0n 0 6600.2n {vdd} 6700.0n {vdd} 6700.2n 0 7500.0n 0 7500.2n 0 7600.0n 0 7600.2n {vdd} 7700.0n {vdd} 7700.2n 0 8500.0n 0 8500.2n 0)
Vb5 b5 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 5700.0n 0 5700.2n {vdd} 5800.0n {vdd} 5800.2n {vdd*bp5} 6500.0n {vdd*bp5} 6500.2n 0 6700.0n 0 6700.2n {vdd} 6800.0n {vdd} 6800.2n 0 7500.0n 0 7500.2n 0 7700.0n 0 7700.2n {vdd} 7800.0n {vdd} 7800.2n 0 8500.0n 0 8500.2n 0)
Vb4 b4 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 5800.0n 0 5800.2n {vdd} 5900.0n {vdd} 5900.2n {vdd*bp4} 6500.0n {vdd*bp4} 6500.2n 0 6800.0n 0 6800.2n {vdd} 6900.0n {vdd} 6900.2n 0 7500.0n 0 7500.2n 0 7800.0n 0 7800.2n {vdd} 7900.0n {vdd} 7900.2n {vdd} 8500.0n {vdd} 8500.2n 0)
Vb3 b3 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 5900.0n 0 5900.2n {vdd} 6000.0n {vdd} 6000.2n {vdd*bp3} 6500.0n {vdd*bp3} 6500.2n 0 6900.0n 0 6900.2n {vdd} 7000.0n {vdd} 7000.2n 0 7500.0n 0 7500.2n 0 7900.0n 0 7900.2n {vdd} 8000.0n {vdd} 8000.2n 0 8500.0n 0 8500.2n 0)
Vb2 b2 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 6000.0n 0 6000.2n {vdd} 6100.0n {vdd} 6100.2n {vdd*bp2} 6500.0n {vdd*bp2} 6500.2n 0 7000.0n 0 7000.2n {vdd} 7100.0n {vdd} 7100.2n 0 7500.0n 0 7500.2n 0 8000.0n 0 8000.2n {vdd} 8100.0n {vdd} 8100.2n {vdd} 8500.0n {vdd} 8500.2n 0)
Vb1 b1 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 6100.0n 0 6100.2n {vdd} 6200.0n {vdd} 6200.2n {vdd*bp1} 6500.0n {vdd*bp1} 6500.2n 0 7100.0n 0 7100.2n {vdd} 7200.0n {vdd} 7200.2n 0 7500.0n 0 7500.2n 0 8100.0n 0 8100.2n {vdd} 8200.0n {vdd} 8200.2n 0 8500.0n 0 8500.2n 0)
Vb0 b0 0 pwl(0.0n 0 5500.0n 0 5500.2n 0 6200.0n 0 6200.2n {vdd} 6300.0n {vdd} 6300.2n {vdd*bp0} 6500.0n {vdd*bp0} 6500.2n 0 7200.0n 0 7200.2n {vdd} 7300.0n {vdd} 7300.2n {vdd} 7500.0n {vdd} 7500.2n 0 8200.0n 0 8200.2n {vdd} 8300.0n {vdd} 8300.2n {vdd} 8500.0n {vdd} 8500.2n 0)
.tran 1n 8.5u 0 5n
.save v(vdd) v(vref) v(smpt) v(irst) v(gen_en) v(vtri) v(vstart) v(vcmw) v(vcmi) v(vcm) v(vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata start_wave.txt v(vdd) v(vref) v(smpt) v(irst) v(gen_en) v(vtri) v(vstart) v(vcmw) v(vcmi) v(vcm) v(vg)
.endc
.end
