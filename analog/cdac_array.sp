* dac capacitor array and its replica, drawn in layout/cdac_array.py: mim units of 2 x 2 um,
* 9.25 fF each (2.4 pF in all); 16 x 16 units with each bit in common centroid, each array in
* a ring of dummy units whose plates are both on vss (lvs drops them as shorted), the replica
* drawn as the dac's mirror image so that rep carries top's wiring load
.subckt cdac_array top rep bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vss
* capacitor array, top plate (c0) on top, bottom plate (c1) on the switched side
* bit 7
XC7_0 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_1 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_2 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_3 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_4 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_5 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_6 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_7 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_8 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_9 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_10 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_11 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_12 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_13 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_14 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_15 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_16 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_17 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_18 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_19 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_20 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_21 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_22 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_23 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_24 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_25 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_26 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_27 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_28 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_29 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_30 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_31 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_32 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_33 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_34 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_35 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_36 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_37 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_38 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_39 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_40 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_41 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_42 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_43 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_44 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_45 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_46 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_47 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_48 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_49 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_50 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_51 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_52 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_53 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_54 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_55 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_56 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_57 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_58 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_59 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_60 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_61 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_62 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_63 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_64 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_65 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_66 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_67 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_68 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_69 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_70 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_71 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_72 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_73 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_74 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_75 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_76 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_77 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_78 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_79 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_80 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_81 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_82 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_83 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_84 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_85 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_86 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_87 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_88 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_89 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_90 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_91 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_92 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_93 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_94 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_95 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_96 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_97 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_98 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_99 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_100 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_101 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_102 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_103 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_104 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_105 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_106 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_107 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_108 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_109 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_110 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_111 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_112 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_113 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_114 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_115 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_116 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_117 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_118 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_119 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_120 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_121 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_122 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_123 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_124 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_125 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_126 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7_127 top bot7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 6
XC6_0 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_1 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_2 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_3 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_4 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_5 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_6 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_7 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_8 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_9 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_10 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_11 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_12 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_13 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_14 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_15 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_16 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_17 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_18 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_19 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_20 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_21 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_22 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_23 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_24 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_25 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_26 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_27 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_28 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_29 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_30 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_31 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_32 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_33 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_34 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_35 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_36 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_37 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_38 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_39 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_40 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_41 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_42 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_43 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_44 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_45 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_46 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_47 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_48 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_49 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_50 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_51 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_52 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_53 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_54 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_55 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_56 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_57 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_58 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_59 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_60 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_61 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_62 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6_63 top bot6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 5
XC5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_1 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_2 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_3 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_4 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_5 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_6 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_7 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_8 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_9 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_10 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_11 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_12 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_13 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_14 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_15 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_16 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_17 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_18 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_19 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_20 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_21 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_22 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_23 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_24 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_25 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_26 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_27 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_28 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_29 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_30 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_31 top bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 4
XC4_0 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_1 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_2 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_3 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_4 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_5 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_6 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_7 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_8 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_9 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_10 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_11 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_12 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_13 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_14 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_15 top bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 3
XC3_0 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_1 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_2 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_4 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_5 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_6 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_7 top bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 2
XC2_0 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_1 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_3 top bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 1
XC1_0 top bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 0
XC0_0 top bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* terminating unit
XCd top botd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* replica for the comparator's other input, 256 Cu to vss: the same load as top
XCr_0 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_1 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_2 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_3 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_4 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_5 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_6 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_7 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_8 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_9 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_10 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_11 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_12 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_13 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_14 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_15 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_16 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_17 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_18 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_19 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_20 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_21 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_22 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_23 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_24 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_25 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_26 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_27 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_28 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_29 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_30 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_31 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_32 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_33 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_34 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_35 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_36 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_37 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_38 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_39 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_40 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_41 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_42 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_43 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_44 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_45 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_46 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_47 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_48 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_49 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_50 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_51 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_52 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_53 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_54 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_55 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_56 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_57 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_58 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_59 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_60 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_61 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_62 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_63 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_64 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_65 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_66 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_67 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_68 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_69 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_70 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_71 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_72 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_73 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_74 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_75 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_76 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_77 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_78 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_79 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_80 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_81 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_82 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_83 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_84 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_85 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_86 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_87 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_88 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_89 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_90 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_91 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_92 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_93 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_94 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_95 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_96 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_97 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_98 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_99 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_100 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_101 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_102 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_103 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_104 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_105 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_106 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_107 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_108 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_109 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_110 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_111 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_112 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_113 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_114 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_115 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_116 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_117 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_118 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_119 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_120 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_121 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_122 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_123 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_124 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_125 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_126 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_127 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_128 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_129 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_130 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_131 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_132 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_133 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_134 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_135 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_136 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_137 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_138 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_139 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_140 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_141 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_142 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_143 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_144 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_145 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_146 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_147 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_148 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_149 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_150 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_151 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_152 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_153 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_154 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_155 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_156 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_157 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_158 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_159 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_160 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_161 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_162 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_163 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_164 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_165 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_166 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_167 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_168 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_169 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_170 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_171 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_172 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_173 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_174 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_175 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_176 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_177 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_178 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_179 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_180 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_181 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_182 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_183 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_184 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_185 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_186 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_187 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_188 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_189 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_190 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_191 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_192 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_193 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_194 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_195 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_196 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_197 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_198 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_199 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_200 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_201 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_202 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_203 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_204 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_205 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_206 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_207 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_208 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_209 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_210 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_211 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_212 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_213 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_214 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_215 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_216 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_217 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_218 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_219 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_220 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_221 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_222 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_223 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_224 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_225 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_226 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_227 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_228 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_229 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_230 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_231 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_232 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_233 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_234 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_235 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_236 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_237 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_238 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_239 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_240 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_241 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_242 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_243 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_244 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_245 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_246 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_247 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_248 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_249 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_250 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_251 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_252 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_253 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_254 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCr_255 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cdac_array
