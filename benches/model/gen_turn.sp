integrator through a turn: bias, ota, scint, references and the sampling load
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
* the pin parked at mid-scale, as in the tri bench
Vin vin0 0 {vref/2}
Xsam vin vtri vs tsel smpt top rep vcm vdd 0 sampler
* the dac's 256 bottom plates as one mim (256 x 9.25 fF) on vs while smp is high; between
* samples it holds the last sample, as the converged code does; rep's 256 units. the steps
* come from here, the model's start level from gen_start.sp on the real dac
XCd top bot sky130_fd_pr__cap_mim_m3_1 w=34.25 l=34.25
XCr rep 0 sky130_fd_pr__cap_mim_m3_1 w=34.25 l=34.25
XMbn bot smp vs 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbp bot smpb vs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* controls: 200 ps edges, 10 MHz phases, as the controller runs the preamble: a conversion of
* the pin with the generator down, then c-2 (gen_en and tsel rise at its ph0, irst high), c-1
* (irst falls at its ph0), c0 sampled at 3.15 us; three steps up, three down
Vgen gen_en 0 pwl(0 0 1000n 0 1000.2n {vdd})
Vtsel tsel 0 pwl(0 0 1000n 0 1000.2n {vdd})
Virst irst 0 pwl(0 {vdd} 2000n {vdd} 2000.2n 0)
Vsmp smp 0 pulse({vdd} 0 200n 200p 200p 799.8n 1u)
Vsmpb smpb 0 pulse(0 {vdd} 200n 200p 200p 799.8n 1u)
Vsmpt smpt 0 pulse({vdd} 0 150n 200p 200p 849.8n 1u)
Vp1 p1 0 pulse(0 {vdd} 3300n 200p 200p 199.8n 1u)
Vp2 p2 0 pulse(0 {vdd} 3600n 200p 200p 199.8n 1u)
Vdir dir 0 pwl(0 {vdd} 6050n {vdd} 6050.2n 0)
.tran 1n 9.2u 0 2n
.save v(vdd) v(smpt) v(p1) v(dir) v(vtri) v(vg) v(vcmw) v(vcmi) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata gen_turn_wave.txt v(vdd) v(smpt) v(p1) v(dir) v(vtri) v(vg) v(vcmw) v(vcmi) v(vref)
.endc
.end
