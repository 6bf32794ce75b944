* capacitor dac: the switch row and the capacitor array, two leaf cells joined here; every
* deck that instantiates cdac includes this file, and signoff supplies the two leaves
.subckt cdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd vss
xsw vs vref b7 b6 b5 b4 b3 b2 b1 b0 smp bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vdd vss cdac_sw
xarray top rep bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vss cdac_array
* wire loads of the straps from the switch row (257 um wide, a slice every 28.6 um, bot7 at its
* west end) to the array's bit-line ports (196 um wide, 5.4 um apart near its centre), not
* drawn yet: 0.3 um met2 over a vss shield, about 0.12 fF a um over an estimated 130 to 330 um
Cw_bot7 bot7 vss 40f
Cw_bot6 bot6 vss 35f
Cw_bot5 bot5 vss 30f
Cw_bot4 bot4 vss 25f
Cw_bot3 bot3 vss 20f
Cw_bot2 bot2 vss 18f
Cw_bot1 bot1 vss 16f
Cw_bot0 bot0 vss 16f
Cw_botd botd vss 20f
.ends cdac
