comparator input-referred offset, binary search on the trip point
* input common mode: 0.3 to 0.9 V in the converter; the default is the worst over the four
* corners (0.9 V at ss_cold, where the tail has the least headroom)
.param vcm_in = 0.9
.include analog/bias.sp
Vdd vdd 0 {vdd}
* inp = rep: 256 unit caps plus wiring, the same source as top
Vinp sp 0 {vcm_in}
Rp sp inp 500
Cp inp 0 2.5p
* inn = top: 256 unit caps plus parasitics, fed from the dac drivers
Vinn sn 0 {vcm_in}
Rn sn inn 500
Cn inn 0 2.5p
* one strobe 5 ns in: the inputs and the preamp start settled, from the operating point
Vclk cmpclk 0 pulse(0 {vdd} 5n 200p 200p 50n 100n)
* the bias block's own comparator current, generator on, the ota branch on vdd; vib reads it
Xbias ibs vdd vdd vdd 0 bias
Vib ib ibs 0
Cwib ib 0 10f
* bridge input and wire
Co out 0 5f
Xdut inp inn cmpclk ib out vdd 0 comparator
.control
set num_threads=1
save v(out) v(vdd) i(vib)
* trip point of vd = inp - inn within +/-20 mV, 9 halvings about vcm_in; every trial goes
* to offset_trials.txt and model/blocks.py takes the trip point from them
echo "vd_mv out_v vdd_v" > offset_trials.txt
let vcm = @vinp[dc]
set vcm = "$&vcm"
set lo = -0.02
set hi = 0.02
repeat 9
  let mid = ($lo + $hi)/2
  let vn = $vcm - mid
  alter vinn dc = $&vn
  tran 50p 25n
  let vo = v(out)[length(v(out)) - 1]
  let vs = v(vdd)[0]
  let vd_mv = mid*1000
  let ib_ua = i(vib)[0]*1e6
  set ib_ua = "$&ib_ua"
  echo "$&vd_mv $&vo $&vs" >> offset_trials.txt
  if vo gt vs/2
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
echo "ib_ua = $ib_ua"
.endc
.end
