integrator steps: bias, ota, scint with the real references and sampling load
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
Rvin vin0 vin 1k
Vin vin0 0 0.5
Xsam vin vtri vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac
* controls: 200 ps edges, 10 MHz phases; reset in c-2, irst falls at c-1 ph0; track from t = 0
Vgen gen_en 0 {vdd}
Vtsel tsel 0 {vdd}
Virst irst 0 pwl(0 {vdd} 1000n {vdd} 1000.2n 0)
Vsmp smp 0 pulse({vdd} 0 200n 200p 200p 799.8n 1u)
Vsmpt smpt 0 pulse({vdd} 0 150n 200p 200p 849.8n 1u)
Vp1 p1 0 pulse(0 {vdd} 2300n 200p 200p 199.8n 1u)
Vp2 p2 0 pulse(0 {vdd} 2600n 200p 200p 199.8n 1u)
* dir = 1 over the up steps c0..c5, changes at ph0
Vdir dir 0 pwl(0.0n 0 2050.0n 0 2050.2n {vdd} 8050.0n {vdd} 8050.2n 0)
* bits: the code of each conversion, from its ph2 to the next ph2 (trials skipped)
Vb0 b0 0 pwl(0.0n 0 1200.0n 0 1200.2n {vdd} 15200.0n {vdd} 15200.2n 0)
Vb1 b1 0 pwl(0.0n 0 3200.0n 0 3200.2n {vdd} 4200.0n {vdd} 4200.2n 0 5200.0n 0 5200.2n {vdd} 6200.0n {vdd} 6200.2n 0 7200.0n 0 7200.2n {vdd} 8200.0n {vdd} 8200.2n 0 9200.0n 0 9200.2n {vdd} 10200.0n {vdd} 10200.2n 0 11200.0n 0 11200.2n {vdd} 12200.0n {vdd} 12200.2n 0 13200.0n 0 13200.2n {vdd} 14200.0n {vdd} 14200.2n 0)
Vb2 b2 0 pwl(0.0n 0 1200.0n 0 1200.2n {vdd} 3200.0n {vdd} 3200.2n 0 5200.0n 0 5200.2n {vdd} 7200.0n {vdd} 7200.2n 0 10200.0n 0 10200.2n {vdd} 12200.0n {vdd} 12200.2n 0 14200.0n 0 14200.2n {vdd} 15200.0n {vdd} 15200.2n 0)
Vb3 b3 0 pwl(0.0n 0 3200.0n 0 3200.2n {vdd} 4200.0n {vdd} 4200.2n 0 6200.0n 0 6200.2n {vdd} 7200.0n {vdd} 7200.2n 0 8200.0n 0 8200.2n {vdd} 9200.0n {vdd} 9200.2n 0 10200.0n 0 10200.2n {vdd} 11200.0n {vdd} 11200.2n 0 13200.0n 0 13200.2n {vdd} 14200.0n {vdd} 14200.2n 0)
Vb4 b4 0 pwl(0.0n 0 1200.0n 0 1200.2n {vdd} 4200.0n {vdd} 4200.2n 0 7200.0n 0 7200.2n {vdd} 10200.0n {vdd} 10200.2n 0 13200.0n 0 13200.2n {vdd} 15200.0n {vdd} 15200.2n 0)
Vb5 b5 0 pwl(0.0n 0 4200.0n 0 4200.2n {vdd} 13200.0n {vdd} 13200.2n 0)
Vb6 b6 0 0
Vb7 b7 0 pwl(0.0n 0 200.0n 0 200.2n {vdd} 1200.0n {vdd} 1200.2n 0)
.tran 1n 14.2u 0 2n
.save v(vdd) v(smpt) v(p1) v(dir) v(vtri) v(vg) v(vcmw) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata gen_step_wave.txt v(vdd) v(smpt) v(p1) v(dir) v(vtri) v(vg) v(vcmw) v(vref)
.endc
.end
