comparator decision time at 0.5 lsb, memory, overload recovery and hold
.param vcm_in = 0.6
.param half_lsb = {1.2/512}
.include analog/bias.sp
Vdd vdd 0 {vdd}
* inp = rep: 256 unit caps plus wiring, the same source as top
Vinp sp 0 {vcm_in}
Rp sp inp 500
Cp inp 0 2.5p
* inn = top: 256 unit caps plus parasitics, fed from the dac drivers
* cycle: -0.5 lsb, +0.5, -0.5, overload to 1, -0.5, overload to 0, +0.5
Vinn sn 0 pwl(0 {vcm_in+half_lsb} 100n {vcm_in+half_lsb} 100.2n {vcm_in-half_lsb} 200n {vcm_in-half_lsb} 200.2n {vcm_in+half_lsb}
+ 300n {vcm_in+half_lsb} 300.2n 0 400n 0 400.2n {vcm_in+half_lsb} 500n {vcm_in+half_lsb} 500.2n 1.2 600n 1.2 600.2n {vcm_in-half_lsb})
Rn sn inn 500
Cn inn 0 2.5p
* strobe, high in the second half of each clock
Vclk cmpclk 0 pulse(0 {vdd} 49.9n 200p 200p 49.8n 100n)
* the bias block's own comparator current, generator on, the ota branch on vdd
Xbias ib vdd vdd vdd 0 bias
Cwib ib 0 10f
* bridge input and wire
Co out 0 5f
* vmc reads the comparator's own supply current, its bias branch included
Vmc vdd vddc 0
Xdut inp inn cmpclk ib out vddc 0 comparator
.control
set num_threads=1
save v(out) v(cmpclk) v(vdd) i(vmc)
tran 20p 700n
let vh = v(vdd)[0]/2
meas tran t_up1 trig v(cmpclk) val=$&vh rise=2 targ v(out) val=$&vh td=150n rise=1
meas tran t_dn1 trig v(cmpclk) val=$&vh rise=3 targ v(out) val=$&vh td=250n fall=1
meas tran t_dn_ovl trig v(cmpclk) val=$&vh rise=5 targ v(out) val=$&vh td=450n fall=1
meas tran t_up_ovl trig v(cmpclk) val=$&vh rise=7 targ v(out) val=$&vh td=650n rise=1
meas tran hold_hi_v min v(out) from=195n to=250n
meas tran hold_lo_v max v(out) from=295n to=350n
meas tran iavg avg i(vmc) from=100n to=700n
let t_dec_ns = max(max(t_up1, t_dn1), max(t_dn_ovl, t_up_ovl))*1e9
let t_up_ns = t_up1*1e9
let t_dn_ns = t_dn1*1e9
let t_dn_ovl_ns = t_dn_ovl*1e9
let t_up_ovl_ns = t_up_ovl*1e9
let idd_ua = iavg*1e6
print t_dec_ns t_up_ns t_dn_ns t_dn_ovl_ns t_up_ovl_ns hold_hi_v hold_lo_v idd_ua
.endc
.end
