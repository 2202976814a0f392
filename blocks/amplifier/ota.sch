v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  --  PMOS-input telescopic cascode OTA with its wide-swing bias} -300 -400 0 0 0.4 0.4 {}
T {Written by blocks/amplifier/schematic.py from its device tables. Edit the tables, not this file.} -300 -360 0 0 0.25 0.25 {}
C {ipin.sym} -280 -300 0 0 {name=p1 lab=XP}
C {ipin.sym} -280 -270 0 0 {name=p2 lab=XN}
C {opin.sym} -280 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=VREF}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=IREF}
C {iopin.sym} -280 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNRa l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MNR_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MNRb l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=MNR_1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=MNR_2}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNRc l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=MNR_2}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=MNR_3}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MNRd l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=MNR_3}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MS1a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=MS1_1}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS1b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=MS1_1}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=MS1_2}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MS1c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=MS1_2}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=MS1_3}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MS1d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=MS1_3}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MS2a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=MS2_1}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MS2b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=MS2_1}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=MS2_2}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS2c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=MS2_2}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=MS2_3}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MS2d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l45 sig_type=std_logic lab=MS2_3}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1780 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MS3a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 120 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 150 0 1 {name=l51 sig_type=std_logic lab=MS3_1}
C {lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 0 {name=MS3b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l53 sig_type=std_logic lab=MS3_1}
C {lab_pin.sym} 140 120 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 150 0 1 {name=l55 sig_type=std_logic lab=MS3_2}
C {lab_pin.sym} 180 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MS3c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l57 sig_type=std_logic lab=MS3_2}
C {lab_pin.sym} 300 120 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 150 0 1 {name=l59 sig_type=std_logic lab=MS3_3}
C {lab_pin.sym} 340 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MS3d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l61 sig_type=std_logic lab=MS3_3}
C {lab_pin.sym} 460 120 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 120 0 0 {name=MB1a l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l65 sig_type=std_logic lab=MB1_1}
C {lab_pin.sym} 620 120 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 90 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MB1b l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l69 sig_type=std_logic lab=MB1_2}
C {lab_pin.sym} 780 120 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 90 0 1 {name=l71 sig_type=std_logic lab=MB1_1}
C {lab_pin.sym} 820 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 120 0 0 {name=MB1c l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l73 sig_type=std_logic lab=MB1_3}
C {lab_pin.sym} 940 120 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 90 0 1 {name=l75 sig_type=std_logic lab=MB1_2}
C {lab_pin.sym} 980 120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 120 0 0 {name=MB1d l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 150 0 1 {name=l77 sig_type=std_logic lab=XB1}
C {lab_pin.sym} 1100 120 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1140 90 0 1 {name=l79 sig_type=std_logic lab=MB1_3}
C {lab_pin.sym} 1140 120 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 120 0 0 {name=MB2a l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l81 sig_type=std_logic lab=MB2_1}
C {lab_pin.sym} 1260 120 0 0 {name=l82 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 90 0 1 {name=l83 sig_type=std_logic lab=XB1}
C {lab_pin.sym} 1300 120 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 120 0 0 {name=MB2b l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l85 sig_type=std_logic lab=MB2_2}
C {lab_pin.sym} 1420 120 0 0 {name=l86 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1460 90 0 1 {name=l87 sig_type=std_logic lab=MB2_1}
C {lab_pin.sym} 1460 120 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=MB2c l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l89 sig_type=std_logic lab=MB2_3}
C {lab_pin.sym} 1580 120 0 0 {name=l90 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1620 90 0 1 {name=l91 sig_type=std_logic lab=MB2_2}
C {lab_pin.sym} 1620 120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=MB2d l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1740 120 0 0 {name=l94 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1780 90 0 1 {name=l95 sig_type=std_logic lab=MB2_3}
C {lab_pin.sym} 1780 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MB3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l97 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 240 0 0 {name=l98 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 210 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 240 0 0 {name=MB4a l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l101 sig_type=std_logic lab=MB4_1}
C {lab_pin.sym} 140 240 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 210 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 240 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=MB4b l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l105 sig_type=std_logic lab=MB4_2}
C {lab_pin.sym} 300 240 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 210 0 1 {name=l107 sig_type=std_logic lab=MB4_1}
C {lab_pin.sym} 340 240 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=MB4c l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l109 sig_type=std_logic lab=MB4_3}
C {lab_pin.sym} 460 240 0 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 210 0 1 {name=l111 sig_type=std_logic lab=MB4_2}
C {lab_pin.sym} 500 240 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MB4d l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l113 sig_type=std_logic lab=XB4}
C {lab_pin.sym} 620 240 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 210 0 1 {name=l115 sig_type=std_logic lab=MB4_3}
C {lab_pin.sym} 660 240 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MB5a l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l117 sig_type=std_logic lab=MB5_1}
C {lab_pin.sym} 780 240 0 0 {name=l118 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 820 210 0 1 {name=l119 sig_type=std_logic lab=XB4}
C {lab_pin.sym} 820 240 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=MB5b l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l121 sig_type=std_logic lab=MB5_2}
C {lab_pin.sym} 940 240 0 0 {name=l122 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 210 0 1 {name=l123 sig_type=std_logic lab=MB5_1}
C {lab_pin.sym} 980 240 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 240 0 0 {name=MB5c l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l125 sig_type=std_logic lab=MB5_3}
C {lab_pin.sym} 1100 240 0 0 {name=l126 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1140 210 0 1 {name=l127 sig_type=std_logic lab=MB5_2}
C {lab_pin.sym} 1140 240 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MB5d l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l129 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1260 240 0 0 {name=l130 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 210 0 1 {name=l131 sig_type=std_logic lab=MB5_3}
C {lab_pin.sym} 1300 240 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=MB6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l133 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1420 240 0 0 {name=l134 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1460 270 0 1 {name=l135 sig_type=std_logic lab=YB6}
C {lab_pin.sym} 1460 240 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MB7 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l137 sig_type=std_logic lab=YB6}
C {lab_pin.sym} 1580 240 0 0 {name=l138 sig_type=std_logic lab=YB6}
C {lab_pin.sym} 1620 270 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 240 0 0 {name=MB8a l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l141 sig_type=std_logic lab=MB8_1}
C {lab_pin.sym} 1740 240 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 210 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 240 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MB8b l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l145 sig_type=std_logic lab=MB8_2}
C {lab_pin.sym} -20 360 0 0 {name=l146 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 330 0 1 {name=l147 sig_type=std_logic lab=MB8_1}
C {lab_pin.sym} 20 360 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 360 0 0 {name=MB8c l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l149 sig_type=std_logic lab=MB8_3}
C {lab_pin.sym} 140 360 0 0 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 330 0 1 {name=l151 sig_type=std_logic lab=MB8_2}
C {lab_pin.sym} 180 360 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 360 0 0 {name=MB8d l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l153 sig_type=std_logic lab=XB8}
C {lab_pin.sym} 300 360 0 0 {name=l154 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 330 0 1 {name=l155 sig_type=std_logic lab=MB8_3}
C {lab_pin.sym} 340 360 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 360 0 0 {name=MB9a l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l157 sig_type=std_logic lab=MB9_1}
C {lab_pin.sym} 460 360 0 0 {name=l158 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 500 330 0 1 {name=l159 sig_type=std_logic lab=XB8}
C {lab_pin.sym} 500 360 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 360 0 0 {name=MB9b l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l161 sig_type=std_logic lab=MB9_2}
C {lab_pin.sym} 620 360 0 0 {name=l162 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 660 330 0 1 {name=l163 sig_type=std_logic lab=MB9_1}
C {lab_pin.sym} 660 360 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 360 0 0 {name=MB9c l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l165 sig_type=std_logic lab=MB9_3}
C {lab_pin.sym} 780 360 0 0 {name=l166 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 820 330 0 1 {name=l167 sig_type=std_logic lab=MB9_2}
C {lab_pin.sym} 820 360 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 360 0 0 {name=MB9d l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l169 sig_type=std_logic lab=SR}
C {lab_pin.sym} 940 360 0 0 {name=l170 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 330 0 1 {name=l171 sig_type=std_logic lab=MB9_3}
C {lab_pin.sym} 980 360 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 360 0 0 {name=MB10 l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 360 0 0 {name=l174 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1140 330 0 1 {name=l175 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1140 360 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 360 0 0 {name=MB11 l=10u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 390 0 1 {name=l177 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 360 0 0 {name=l178 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1300 330 0 1 {name=l179 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1300 360 0 1 {name=l180 sig_type=std_logic lab=SR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 360 0 0 {name=MT l=5u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l181 sig_type=std_logic lab=T}
C {lab_pin.sym} 1420 360 0 0 {name=l182 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 330 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 360 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 360 0 0 {name=MTC l=5u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l185 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 360 0 0 {name=l186 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1620 330 0 1 {name=l187 sig_type=std_logic lab=T}
C {lab_pin.sym} 1620 360 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 360 0 0 {name=M1 l=5u w=8u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 390 0 1 {name=l189 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1740 360 0 0 {name=l190 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1780 330 0 1 {name=l191 sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 360 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M2 l=5u w=8u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l193 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 480 0 0 {name=l194 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 450 0 1 {name=l195 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 480 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 480 0 0 {name=MC1 l=5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 510 0 1 {name=l197 sig_type=std_logic lab=E1}
C {lab_pin.sym} 140 480 0 0 {name=l198 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 450 0 1 {name=l199 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 480 0 1 {name=l200 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=MC2 l=5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l201 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 480 0 0 {name=l202 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 450 0 1 {name=l203 sig_type=std_logic lab=D2}
C {lab_pin.sym} 340 480 0 1 {name=l204 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 480 0 0 {name=MNC1 l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l205 sig_type=std_logic lab=E1}
C {lab_pin.sym} 460 480 0 0 {name=l206 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 500 510 0 1 {name=l207 sig_type=std_logic lab=F1}
C {lab_pin.sym} 500 480 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MNC2 l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l209 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 480 0 0 {name=l210 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 660 510 0 1 {name=l211 sig_type=std_logic lab=F2}
C {lab_pin.sym} 660 480 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MN1a l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l213 sig_type=std_logic lab=F1}
C {lab_pin.sym} 780 480 0 0 {name=l214 sig_type=std_logic lab=E1}
C {lab_pin.sym} 820 510 0 1 {name=l215 sig_type=std_logic lab=MN1_1}
C {lab_pin.sym} 820 480 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=MN1b l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l217 sig_type=std_logic lab=MN1_1}
C {lab_pin.sym} 940 480 0 0 {name=l218 sig_type=std_logic lab=E1}
C {lab_pin.sym} 980 510 0 1 {name=l219 sig_type=std_logic lab=MN1_2}
C {lab_pin.sym} 980 480 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 480 0 0 {name=MN1c l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l221 sig_type=std_logic lab=MN1_2}
C {lab_pin.sym} 1100 480 0 0 {name=l222 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1140 510 0 1 {name=l223 sig_type=std_logic lab=MN1_3}
C {lab_pin.sym} 1140 480 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MN1d l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l225 sig_type=std_logic lab=MN1_3}
C {lab_pin.sym} 1260 480 0 0 {name=l226 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1300 510 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=MN2a l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l229 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1420 480 0 0 {name=l230 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1460 510 0 1 {name=l231 sig_type=std_logic lab=MN2_1}
C {lab_pin.sym} 1460 480 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MN2b l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l233 sig_type=std_logic lab=MN2_1}
C {lab_pin.sym} 1580 480 0 0 {name=l234 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1620 510 0 1 {name=l235 sig_type=std_logic lab=MN2_2}
C {lab_pin.sym} 1620 480 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 480 0 0 {name=MN2c l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 1 {name=l237 sig_type=std_logic lab=MN2_2}
C {lab_pin.sym} 1740 480 0 0 {name=l238 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1780 510 0 1 {name=l239 sig_type=std_logic lab=MN2_3}
C {lab_pin.sym} 1780 480 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN2d l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l241 sig_type=std_logic lab=MN2_3}
C {lab_pin.sym} -20 600 0 0 {name=l242 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 630 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l244 sig_type=std_logic lab=VSS}
