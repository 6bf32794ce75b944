dac bit weights: ac charge into the held top plate, one plate group driven at a time
.include analog/cdac.sp
Vdd vdd 0 {vdd}
* every plate on vref, vs or vss by its switches; ac on vref and vs reaches only the
* plates that sit on them
Vref vref 0 {vref} ac 1
Vs vs 0 0.6 ac 1
Vtop top 0 0.6 ac 0
Vrep rep 0 0.6 ac 0
Vsmp smp 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd 0 cdac
* comparator in reset as the top plate's load
Xcmp rep top cmpclk ib out vdd 0 comparator
Ib ib 0 5u
Vclk cmpclk 0 0
Cout out 0 5f
.control
set num_threads=1
op
let hi = v(vdd)
set hi = "$&hi"
destroy all
let w = 2*pi*1e5
* one bit on vref
foreach bit 0 1 2 3 4 5 6 7
  alter vb$bit dc = $hi
  ac lin 1 100k 100k
  let c = abs(imag(i(vtop)))/w
  echo "c$bit = $&c"
  alter vb$bit dc = 0
  destroy all
end
* track: every plate, dummy included, on vs
alter vsmp dc = $hi
ac lin 1 100k 100k
let c = abs(imag(i(vtop)))/w
echo "call = $&c"
destroy all
* all plates held: the whole top-plate capacitance
alter vsmp dc = 0
alter vs ac = 0
alter vref ac = 0
alter vtop ac = 1
ac lin 1 100k 100k
let c = abs(imag(i(vtop)))/w
echo "ctop = $&c"
destroy all
* the replica's whole capacitance, top and every plate held, for the comparator's other input
alter vtop ac = 0
alter vrep ac = 1
ac lin 1 100k 100k
let c = abs(imag(i(vrep)))/w
echo "crep = $&c"
.endc
.end
