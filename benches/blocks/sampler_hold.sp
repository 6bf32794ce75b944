sampler hold: top - rep after the switches open, full-scale input steps both ways
.include analog/cdac.sp
* sampler, dac, comparator on the bias block's current and the vcm tap with its decoupling;
* controls as the controller drives them, 200 ps edges; the bottom plates take each
* conversion's final code from its ph2. Input at code 2 for one conversion, code 253 for
* seven, then code 2 for six; the run starts settled from its operating point
.param lsb = {vref/256}

* supply through the package, as in the whole circuit
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_pkg 1
Lsup vdd_pkg vdd 1n
Cdie vdd cdie_esr 200p
Rdie cdie_esr 0 0.5

* reference pin: 50 ohm, 100 pF
Vr vr0 0 {vref}
Rr vr0 vref 50
Cr vref 0 100p

Xref vref vcm vcmw vcmi vstart 0 refdiv
Xb ib_cmp ib_ota gen_en vdd 0 bias
Vgen gen_en 0 {vdd}
* the ota's bias diode
XPo ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pin through 1 kohm; the ota's output parked on the other mux input
Vins vin_src 0 pwl(0 {2.25*lsb} 0.5u {2.25*lsb} 0.5002u {253.75*lsb} 7.5u {253.75*lsb} 7.5002u {2.25*lsb})
Rin vin_src vin 1k
Vtri vtri_src 0 {vref/2}
Rtri vtri_src vtri 1k
Vtsel tsel 0 0

Xsam vin vtri vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac
Xcmp rep top cmpclk ib_cmp out vdd 0 comparator
Cout out 0 5f

* track 0..200 ns, top plate opens at 150 ns, eight strobes in the second halves of ph2..ph9
Vsmp smp 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 999.8n 0 1000n {vdd}) r=0
Vsmpt smpt 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 999.8n 0 1000n {vdd}) r=0
Vclk cmpclk 0 pwl(0 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0 550n 0 550.2n {vdd} 600n {vdd} 600.2n 0
+ 650n 0 650.2n {vdd} 700n {vdd} 700.2n 0 750n 0 750.2n {vdd} 800n {vdd} 800.2n 0
+ 850n 0 850.2n {vdd} 900n {vdd} 900.2n 0 950n 0 950.2n {vdd} 999.8n {vdd} 1000n 0) r=0

* bits: code 2 (00000010), then 253 (11111101) from conversion 1's ph2 to conversion 8's
Vb7 b7 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb6 b6 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb5 b5 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb4 b4 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb3 b3 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb2 b2 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)
Vb1 b1 0 pwl(0 {vdd} 1200n {vdd} 1200.2n 0 8200n 0 8200.2n {vdd})
Vb0 b0 0 pwl(0 0 1200n 0 1200.2n {vdd} 8200n {vdd} 8200.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(vin_src) v(smp) v(smpt) v(top) v(rep) v(vcm)
tran 1n 13.3u 0 5n
wrdata sampler_hold_wave.txt v(vdd) v(vref) v(vin_src) v(smp) v(smpt) v(top) v(rep) v(vcm)
.endc
.end
