refdiv from a 1 us reference ramp

Vsrc vsrc 0 pwl(0 0 1u {vref})
Rsrc vsrc vref 50
Cpin vref 0 100p

Xdut vref vcm vcmw vcmi vstart 0 refdiv

* next stage: ota gate on vcmi, switched users on vcm, Ci reset on vstart not connected here
Cg_vcmi vcmi 0 50f

.control
set num_threads=1
save v(vcm) v(vcmi) v(vstart) v(vref) i(Vsrc)
tran 5n 40u 0 20n
meas tran vcm_v find v(vcm) at=40u
meas tran vcmi_v find v(vcmi) at=40u
meas tran vstart_v find v(vstart) at=40u
meas tran iref_a find i(Vsrc) at=40u
let lo = vcmi_v - 0.2m
meas tran t_lo when v(vcmi)=lo cross=last
let hi = vcmi_v + 0.2m
let vcmi_max = maximum(v(vcmi))
let t_settle = t_lo
if vcmi_max gt hi
  meas tran t_hi when v(vcmi)=hi cross=last
  if t_hi gt t_lo
    let t_settle = t_hi
  end
end
let dv = (vcmi_v - vcm_v)*1e3
let iref = abs(iref_a)*1e6
let tus = t_settle*1e6
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"
echo "vstart_v = $&vstart_v"
echo "vcmi_minus_vcm_mv = $&dv"
echo "iref_ua = $&iref"
echo "vcmi_settle_us = $&tus"
.endc
.end
