integrator step ratio: the charge that one clock of cl's swing leaves in vg at virtual ground, over ci from out
Vdd vdd 0 {vdd}
Vcm vcmw 0 0.6
Vst vstart 0 0.1
* each copy in p2 with irst low and the generator on; vg held at vcmw by a source that reads
* its current, out held at mid-range
* a: dir low, so cl follows vref through its p2 switch
Vra vra 0 dc 1.2 ac 1
Vga vga 0 0.6
Voa voa 0 0.6
Xa vra vcmw vstart vga voa 0 vdd 0 0 vdd vdd 0 scint
* b: dir high, cl held on vss: what vref's own wiring puts into vg
Vrb vrb 0 dc 1.2 ac 1
Vgb vgb 0 0.6
Vob vob 0 0.6
Xb vrb vcmw vstart vgb vob 0 vdd vdd 0 vdd vdd 0 scint
* d: p1 with dir high, so cl follows vref through its p1 switch while cr sits on vcmw: what
* cl couples into vg directly, which cl's swing back in the next p1 takes out again
Vrd vrd 0 dc 1.2 ac 1
Vgd vgd 0 0.6
Vod vod 0 0.6
Xd vrd vcmw vstart vgd vod vdd 0 vdd 0 vdd vdd 0 scint
* e: p1 with dir low, cl held on vss: vref's own wiring into vg in p1
Vre vre 0 dc 1.2 ac 1
Vge vge 0 0.6
Voe voe 0 0.6
Xe vre vcmw vstart vge voe vdd 0 0 0 vdd vdd 0 scint
* c: out driven, the integrating capacitance from co and out to vg
Vrc vrc 0 1.2
Vgc vgc 0 0.6
Voc voc 0 dc 0.6 ac 1
Xc vrc vcmw vstart vgc voc 0 vdd 0 0 vdd vdd 0 scint
* one unit alone
Vu vu 0 dc 0 ac 1
Xu vu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ac lin 1 100k 100k
.control
set num_threads=1
run
let w = 2 * pi * real(frequency)
let ca = imag(i(vga)) / w
let cb = imag(i(vgb)) / w
let cc = imag(i(vgc)) / w
let cd = imag(i(vgd)) / w
let ce = imag(i(vge)) / w
let cu = -imag(i(vu)) / w
echo "a_f $&ca" > scint_ratio.txt
echo "b_f $&cb" >> scint_ratio.txt
echo "c_f $&cc" >> scint_ratio.txt
echo "d_f $&cd" >> scint_ratio.txt
echo "e_f $&ce" >> scint_ratio.txt
echo "unit_f $&cu" >> scint_ratio.txt
.endc
.end
