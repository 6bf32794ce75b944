* parasitic-insensitive sc integrator with reset
.subckt scint vref vcmw vstart vg out p1 p2 dir irst gen_en vdd vss
* p1, p2: right plate switch, then its dummy (p2 only), then the left plate, one inverter apart
XMip1bn p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1bp p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip1rn p1r p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1rp p1r p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip1cn p1c p1r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1cp p1c p1r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip1dn p1d p1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1dp p1d p1c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip1en p1e p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip1ep p1e p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2bn p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2bp p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2rn p2r p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2rp p2r p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2cn p2c p2r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2cp p2c p2r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2dn p2d p2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2dp p2d p2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMip2en p2e p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip2ep p2e p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* dir, irst
XMidbn dirb dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMidbp dirb dir vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMidtn dirt dirb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMidtp dirt dirb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMirbn irb irst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMirbp irb irst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMirtn irt irb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMirtp irt irb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* gen_en, and irst with gen_en for the unity-gain switch
XMigbn genb gen_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMigbp genb gen_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMiga irgb irst ig vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMigb ig gen_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMigc irgb irst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMigd irgb gen_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMirgn irg irgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMirgp irg irgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cs left plate to vref: p1 with dir, p2 without; lvt, as vref is 1.2 v
XSr1a cl p1e ra vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr1b ra dirb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2a cl p2e rb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2b rb dirt vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cs left plate to vss: p1 without dir, p2 with dir, reset
XSg1a cl p1d ga vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSg1b ga dirb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSg2a cl p2d gb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSg2b gb dirt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSg3 cl irt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cs right plate: small switches; a half-size dummy on vg takes its switch's channel charge
* no dummy on cr: sc1 leaves its charge on vcmw's decoupling; a half dummy on cr took
* 0.5 fc a step, a walk of -0.05 code
XSc1 cr p1r vcmw vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSc2 cr irt vcmw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSv cr p2r vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDv vg p2c vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset: unity gain, ci's output plate on vstart, series switch open
* powered down: out apart from vg, vg parked on vcmw, so ci already holds vcmw - vstart
* and the ota's wake-up draws 15 fc from vstart instead of 1.4 pc
XSh vg genb vcmw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSrv out irg vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSrs co irt vstart vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSsn out irb co vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSsp out irt co vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cs: 6 units, bottom plate on the driven left side
XCs0 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCs1 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCs2 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCs3 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCs4 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCs5 cr cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ci: 256 units, bottom plate on the output side
XCi0 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi1 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi2 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi3 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi4 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi5 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi6 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi7 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi8 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi9 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi10 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi11 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi12 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi13 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi14 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi15 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi16 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi17 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi18 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi19 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi20 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi21 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi22 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi23 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi24 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi25 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi26 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi27 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi28 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi29 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi30 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi31 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi32 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi33 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi34 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi35 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi36 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi37 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi38 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi39 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi40 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi41 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi42 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi43 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi44 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi45 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi46 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi47 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi48 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi49 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi50 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi51 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi52 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi53 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi54 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi55 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi56 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi57 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi58 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi59 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi60 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi61 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi62 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi63 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi64 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi65 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi66 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi67 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi68 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi69 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi70 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi71 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi72 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi73 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi74 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi75 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi76 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi77 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi78 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi79 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi80 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi81 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi82 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi83 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi84 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi85 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi86 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi87 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi88 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi89 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi90 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi91 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi92 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi93 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi94 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi95 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi96 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi97 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi98 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi99 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi100 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi101 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi102 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi103 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi104 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi105 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi106 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi107 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi108 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi109 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi110 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi111 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi112 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi113 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi114 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi115 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi116 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi117 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi118 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi119 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi120 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi121 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi122 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi123 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi124 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi125 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi126 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi127 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi128 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi129 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi130 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi131 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi132 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi133 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi134 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi135 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi136 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi137 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi138 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi139 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi140 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi141 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi142 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi143 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi144 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi145 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi146 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi147 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi148 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi149 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi150 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi151 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi152 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi153 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi154 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi155 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi156 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi157 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi158 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi159 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi160 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi161 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi162 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi163 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi164 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi165 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi166 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi167 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi168 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi169 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi170 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi171 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi172 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi173 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi174 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi175 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi176 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi177 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi178 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi179 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi180 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi181 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi182 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi183 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi184 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi185 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi186 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi187 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi188 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi189 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi190 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi191 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi192 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi193 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi194 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi195 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi196 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi197 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi198 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi199 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi200 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi201 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi202 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi203 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi204 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi205 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi206 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi207 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi208 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi209 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi210 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi211 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi212 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi213 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi214 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi215 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi216 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi217 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi218 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi219 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi220 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi221 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi222 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi223 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi224 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi225 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi226 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi227 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi228 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi229 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi230 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi231 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi232 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi233 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi234 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi235 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi236 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi237 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi238 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi239 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi240 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi241 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi242 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi243 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi244 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi245 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi246 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi247 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi248 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi249 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi250 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi251 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi252 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi253 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi254 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCi255 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends scint
