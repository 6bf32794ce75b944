comparator input-referred offset, binary search on the trip point
Vdd vdd 0 {vdd}
* inp = rep: 32 unit caps plus wiring, fed through the replica switch
Vinp sp 0 0.6
Rp sp inp 2k
Cp inp 0 0.33p
* inn = top: 256 unit caps plus parasitics, fed from the dac drivers
Vinn sn 0 0.6
Rn sn inn 500
Cn inn 0 2.5p
* strobe, high in the second half of the clock
Vclk cmpclk 0 pulse(0 {vdd} 49.9n 200p 200p 49.8n 100n)
Ib xib 0 5u
* bridge input and wire
Co out 0 5f
Xdut inp inn cmpclk xib out vdd 0 comparator
.control
set num_threads=1
save v(out) v(vdd)
* trip point of vd = inp - inn within +/-20 mV, 11 halvings; every trial goes to
* offset_trials.txt and model/blocks.py takes the trip point from them
echo "vd_mv out_v vdd_v" > offset_trials.txt
set lo = -0.02
set hi = 0.02
repeat 11
  let mid = ($lo + $hi)/2
  let vn = 0.6 - mid
  alter vinn dc = $&vn
  tran 50p 100n
  let vo = v(out)[length(v(out)) - 1]
  let vs = v(vdd)[0]
  let vd_mv = mid*1000
  echo "$&vd_mv $&vo $&vs" >> offset_trials.txt
  if vo gt vs/2
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
.endc
.end
