ota loop gain in the integrator, integrating and reset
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
* switch states as dc levels
Vp1 p1 0 0
Vp2 p2 0 0
Vdir dir 0 0
Virst irst 0 0
Ven en 0 {vdd}
* bias sink, 5 ua
Iib ib 0 5u
Xota vcmi y out ib en vdd 0 ota
Xint vref vcmw vstart x out p1 p2 dir irst en vdd 0 scint
* loop break at the ota's inverting input: l closes it at dc, c drives it at ac
Lb x y 1e9
Cb y ac1 1
Vac ac1 0 dc 0 ac 1
* dc path across ci so the integrating loop has an operating point
Rdc out x 1e9
* replica of the ota's input on the feedback side
Iib3 ib3 0 5u
Xrep vcmi x out3 ib3 en vdd 0 ota
Crep out3 0 1p
* sampling load in track: the real mux and dac, bottom plates on vs, top and rep on vcm
Vtsel tsel 0 {vdd}
Vsmp smp 0 {vdd}
Vsmpt smpt 0 {vdd}
Vb b0 0 0
Rvin vin vcm 1k
Xsam vin out vs tsel smpt top rep vcm vdd 0 sampler
Xdac vs vref top rep b0 b0 b0 b0 b0 b0 b0 b0 smp vdd 0 cdac
* open-loop gain over the output range: dc servo sets out = vcmi + vset; load 1 kohm, 2.4 pF
Iib4 ib4 0 5u
Xg vcmi y4 out4 ib4 en vdd 0 ota
Vset out4 f4 0.0
L4 f4 y4 1e9
C4 y4 ac4 1
Vac4 ac4 0 dc 0 ac 1
Rmux4 out4 vs4 1k
XCdac4 vs4 0 sky130_fd_pr__cap_mim_m3_1 w=34.25 l=34.25
.save v(x) v(y) v(out) v(out4) v(y4)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* loop gain -v(x)/v(y), integrating then unity-gain reset; model/blocks.py reads both
foreach rst 0 1
  alter virst dc = $rst*1.8
  ac dec 20 0.1 1e9
  let loop = -v(x)/v(y)
  wrdata ota_loop_{$rst}.txt loop
  destroy
end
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
