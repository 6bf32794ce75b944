* capacitor dac: the switch row and the capacitor array, two leaf cells joined here; every
* deck that instantiates cdac includes this file, and signoff supplies the two leaves
.subckt cdac vs vref top rep b7 b6 b5 b4 b3 b2 b1 b0 smp vdd vss
xsw vs vref b7 b6 b5 b4 b3 b2 b1 b0 smp bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vdd vss cdac_sw
xarray top rep bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vss cdac_array
.ends cdac
