sampler and capacitor dac through sampling and the msb trial
.include analog/cdac.sp

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* reference pin, and a probe for the dac's share of its charge
Vrs vrs 0 {vref}
Rrs vrs vref 50
Cpin vref 0 100p
Vqref vref vrefd 0

Xref vref vcm vcmw vcmi vstart 0 refdiv

* conversion 1 samples vcm (injection), conversion 2 samples 0.05 V (msb settling)
Vins vins 0 pwl(0 0.6 500n 0.6 510n 0.05)
Rin vins vin 1k
Vtris vtris 0 0.3
Rtri vtris vtri 1k
Vtsel tsel 0 0

Xsmp vin vtri vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vrefd top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac

* comparator as the load of top and rep, held in reset
Xcmp rep top cmpclk ib out vddc 0 comparator
Ib ib 0 5u
Vclk cmpclk 0 0
Cout out 0 5f

* timing: smp 0..200 ns, smpt falls at 150 ns, b7 trial at 200 ns, codes 128 then 10
Vsmp smp 0 pwl(0n {vdd} 200n {vdd} 200.2n 0 1000n 0 1000.2n {vdd} 1200n {vdd} 1200.2n 0)
Vsmpt smpt 0 pwl(0n {vdd} 150n {vdd} 150.2n 0 1000n 0 1000.2n {vdd} 1150n {vdd} 1150.2n 0)
Vb7 b7 0 pwl(0n 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0 1200n 0 1200.2n {vdd} 1300n {vdd} 1300.2n 0)
Vb6 b6 0 pwl(0n 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 1300n 0 1300.2n {vdd} 1400n {vdd} 1400.2n 0)
Vb5 b5 0 pwl(0n 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0 1400n 0 1400.2n {vdd} 1500n {vdd} 1500.2n 0)
Vb4 b4 0 pwl(0n 0 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0 1500n 0 1500.2n {vdd} 1600n {vdd} 1600.2n 0)
Vb3 b3 0 pwl(0n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0 1600n 0 1600.2n {vdd} 2000n {vdd} 2000.2n 0)
Vb2 b2 0 pwl(0n 0 700n 0 700.2n {vdd} 800n {vdd} 800.2n 0 1700n 0 1700.2n {vdd} 1800n {vdd} 1800.2n 0)
Vb1 b1 0 pwl(0n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0 1800n 0 1800.2n {vdd} 2000n {vdd} 2000.2n 0)
Vb0 b0 0 pwl(0n 0 900n 0 900.2n {vdd} 1000n {vdd} 1000.2n 0 1900n 0 1900.2n {vdd} 2000n {vdd} 2000.2n 0)

.control
set num_threads=1
save v(top) v(rep) v(vref) v(vcm) v(vs) i(Vdd) i(Vqref)
tran 0.1n 2000n
meas tran dtop_track find v(top) at=145n
meas tran drep_track find v(rep) at=145n
meas tran top_held find v(top) at=195n
meas tran rep_held find v(rep) at=195n
meas tran top_settle find v(top) at=1245n
meas tran top_final find v(top) at=1298n
meas tran top_before find v(top) at=1195n
meas tran vref_v find v(vref) at=1298n
meas tran qref integ i(Vqref) from=1000n to=2000n
meas tran iavg avg i(Vdd) from=1000n to=2000n
let lsb = vref_v/256
let inj_mismatch_mv = (top_held - rep_held)*1e3
let inj_top_mv = (top_held - dtop_track)*1e3
let settle_err_lsb = abs(top_settle - top_final)/lsb
let msb_step_mv = (top_final - top_before)*1e3
let qref_pc = qref*1e12
let idd_ua = -iavg*1e6
echo "inj_mismatch_mv = $&inj_mismatch_mv"
echo "inj_top_mv = $&inj_top_mv"
echo "settle_err_lsb = $&settle_err_lsb"
echo "msb_step_mv = $&msb_step_mv"
echo "qref_pc = $&qref_pc"
echo "idd_ua = $&idd_ua"
.endc
.end
