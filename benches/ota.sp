ota loop gain in the integrator, integrating and reset
.include analog/cdac.sp
Vdd vdd 0 {vdd}
* references through a ladder-like impedance
Vr vr0 0 {vref}
Rr vr0 vref 50
Cr vref 0 100p
Vcm cm0 0 {vref/2}
Rcm cm0 vcm 300k
Ccm vcm 0 5p
Vcmw cmw0 0 {vref/2}
Rcmw cmw0 vcmw 120k
Ccmw vcmw 0 1p
Vcmi cmi0 0 {vref/2 + 0.006}
Rcmi cmi0 vcmi 300k
Ccmi vcmi 0 5p
Vst st0 0 {vref/12}
Rst st0 vstart 37k
Cst vstart 0 1p
* switch states as dc levels; irst is gain times vdd, 0 or 1
Vp1 p1 0 0
Vp2 p2 0 0
Vdir dir 0 0
Erst irst 0 vdd 0 0
Ven en 0 {vdd}
* every ota here is fed by a bias block of its own, generator on, as in the converter;
* the comparator branch sinks from vdd; vib and vib4 read the currents
Xbias vdd ibs en vdd 0 bias
Vib ib ibs 0
Cwib ib 0 10f
Xota vcmi y out ib en vdd 0 ota
Xint vref vcmw vstart x out p1 p2 dir irst en vdd 0 scint
* loop probe at the ota's inverting input, the loop closed at dc: vi in series injects a
* voltage, ii a current; model/blocks.py combines the two runs (middlebrook's double injection)
Vi y x dc 0 ac 0
Ii 0 x dc 0 ac 0
* dc path across ci so the integrating loop has an operating point; corner near 60 hz
Rdc out x 1e9
* sampling load in track: the real mux and dac, bottom plates on vs, top and rep on vcm
Vtsel tsel 0 {vdd}
Vsmp smp 0 {vdd}
Vsmpt smpt 0 {vdd}
Vb b0 0 0
Rvin vin vcm 1k
Xsam vin out vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vref top rep b0 b0 b0 b0 b0 b0 b0 b0 smp vdd 0 cdac
* open-loop gain over the output range: dc servo sets out = vcmi + vset; load 1 kohm, 2.4 pF;
* 1e15 h with 1 f: lc corner at 5 nhz, far below the 1 hz point
Xbias4 vdd ib4s en vdd 0 bias
Vib4 ib4 ib4s 0
Cwib4 ib4 0 10f
Xg vcmi y4 out4 ib4 en vdd 0 ota
Vset out4 f4 0.0
L4 f4 y4 1e15
C4 y4 ac4 1
Vac4 ac4 0 dc 0 ac 0
Rmux4 out4 vs4 1k
XCdac4 vs4 0 sky130_fd_pr__cap_mim_m3_1 w=34.25 l=34.25
.save v(x) v(y) v(out) v(out4) v(y4) i(vi) i(vib) i(vib4)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iu = i(vib)*1e6
let iu4 = i(vib4)*1e6
echo "bias current to the loop's ota $&iu uA, to the range's $&iu4 uA"
destroy
* integrating then unity-gain reset, each by a voltage and a current injection
foreach rst 0 1
  alter @erst[gain] = $rst
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 20 1 1e9
  wrdata ota_tv_{$rst}.txt v(x) v(y)
  destroy
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 20 1 1e9
  wrdata ota_ti_{$rst}.txt i(vi)
  destroy
end
alter @ii[acmag] = 0
alter @erst[gain] = 0
alter @vac4[acmag] = 1
* open-loop gain with out held at 0.08 .. 1.2 V by the dc servo
echo "vset_v out_v gain_re gain_im" > ota_range.txt
foreach vo 0.08 0.1 0.2 0.4 0.6 0.8 1.0 1.1 1.2
  let vs = $vo - 0.606
  alter vset dc = vs
  op
  let o = v(out4)
  set outv = "$&o"
  ac lin 1 1 1
  let g = v(out4)/v(y4)
  let gr = real(g)
  let gi = imag(g)
  echo "$vo $outv $&gr $&gi" >> ota_range.txt
  destroy
end
.endc
.end
