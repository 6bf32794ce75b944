.subckt refdiv vref vcm vcmw vcmi vstart vss
* three strings; every resistor of a string is one unit, so its taps are ratios of units

* sar string: vcm = vref/2 for the top and rep switches alone, 12 units of 90 kohm, 1.1 ua
XRA1 vref na1 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA2 na1 na2 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA3 na2 na3 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA4 na3 na4 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA5 na4 na5 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA6 na5 vcm vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA7 vcm na7 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA8 na7 na8 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA9 na8 na9 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA10 na9 na10 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA11 na10 na11 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRA12 na11 vss vss sky130_fd_pr__res_high_po w=0.35 l=89

* vcmi string: vref*49/97 = vcm + 6.2 mv, 32 1/3 units, 0.4 ua; no switch touches it
XRB1 vref nb1 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB2 nb1 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB3 nb2 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB4 nb3 nb4 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB5 nb4 nb5 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB6 nb5 nb6 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB7 nb6 nb7 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB8 nb7 nb8 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB9 nb8 nb9 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB10 nb9 nb10 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB11 nb10 nb11 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB12 nb11 nb12 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB13 nb12 nb13 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB14 nb13 nb14 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB15 nb14 nb15 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB16 nb15 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB17 vcmi nc1 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB18 nc1 nc2 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB19 nc2 nc3 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB20 nc3 nc4 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB21 nc4 nc5 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB22 nc5 nc6 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB23 nc6 nc7 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB24 nc7 nc8 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB25 nc8 nc9 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB26 nc9 nc10 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB27 nc10 nc11 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB28 nc11 nc12 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB29 nc12 nc13 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB30 nc13 nc14 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB31 nc14 nc15 vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB32 nc15 ncx vss sky130_fd_pr__res_high_po w=0.35 l=89
* third of a unit
XRB33 ncx vss vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB34 ncx vss vss sky130_fd_pr__res_high_po w=0.35 l=89
XRB35 ncx vss vss sky130_fd_pr__res_high_po w=0.35 l=89

* generator string: vcmw = vref/2, vstart = vref/12; 12 units of 41 kohm, 2.5 ua
* vcmw tap 122 kohm (141 at ss_hot): the 67 na of cs moves it 8 mv, 0.04 code through cs/ci
* vstart tap 37 kohm
XRW1 vref nw1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW2 nw1 nw2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW3 nw2 nw3 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW4 nw3 nw4 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW5 nw4 nw5 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW6 nw5 vcmw vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW7 vcmw nw7 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW8 nw7 nw8 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW9 nw8 nw9 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW10 nw9 nw10 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW11 nw10 vstart vss sky130_fd_pr__res_high_po w=0.35 l=40
XRW12 vstart vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* vcm decoupling, 7.3 pf: holds the pumped charge of top and rep
XCA1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcmi decoupling, 0.40 pf: tau 0.3 us with the 730 kohm tap
XCB1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* vcmw decoupling, 0.9 pf: a p1 kick of 67 fc, 65 mv, is back to 13 mv when p1 ends (21 at
* ss_hot: 0.1 code through cs/ci, the same on up and down steps); in conversion mode vg is
* parked here and ci adds 2.4 pf: tau 0.4 us, 0.5 at ss_hot
XCW1 vcmw vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* vstart decoupling, 1.0 pf: tau 40 ns, so the ota's wake-up is gone well before irst falls
XCS1 vstart vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load
Cw_vcm vcm vss 20f
Cw_vcmw vcmw vss 15f
Cw_vcmi vcmi vss 10f
Cw_vstart vstart vss 10f
.ends refdiv
