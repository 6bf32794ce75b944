comparator preamp input-referred noise estimate
.param vcm_in = 0.6
.include analog/bias.sp
Vdd vdd 0 {vdd}
* source resistors of the bench kept quiet: the estimate is the comparator's own noise
Vinp sp 0 {vcm_in} ac 1
Rp sp inp 500 noisy=0
Cp inp 0 2.5p
Vinn sn 0 {vcm_in}
Rn sn inn 500 noisy=0
Cn inn 0 2.5p
* strobe low: strongarm in reset, preamp alone
Vclk cmpclk 0 0
* the bias block's own comparator current, generator on, the ota branch on vdd
Xbias ib vdd vdd vdd 0 bias
Cwib ib 0 10f
Co out 0 5f
Xdut inp inn cmpclk ib out vdd 0 comparator
.control
set num_threads=1
ac lin 1 1k 1k
let gain = mag(v(xdut.pa) - v(xdut.pb))
set gs = "$&gain"
let edge = db(gain) - 3
set edge = "$&edge"
ac dec 20 1k 10g
let bwdb = db(v(xdut.pa) - v(xdut.pb))
meas ac bw3 when bwdb=$edge fall=1
let bw_mhz = bw3/1e6
set bw = "$&bw_mhz"
noise v(xdut.pa, xdut.pb) vinp dec 20 1k 10g
* preamp and bias noise at pa - pb over all frequencies, referred through the dc gain;
* left out: the strongarm's own noise and the kt/c sampled on top and rep
let noise_mv = onoise_total/$gs*1000
let preamp_gain = $gs
let bw_mhz = $bw
print preamp_gain noise_mv bw_mhz
.endc
.end
