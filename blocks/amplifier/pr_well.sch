v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pr_well.sch  --  well followers of the pseudo-resistor pairs} -300 -400 0 0 0.4 0.4 {}
T {Written by blocks/amplifier/schematic.py from its device tables. Edit the tables, not this file.} -300 -360 0 0 0.25 0.25 {}
C {ipin.sym} -280 -300 0 0 {name=p1 lab=MP}
C {ipin.sym} -280 -270 0 0 {name=p2 lab=MN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=IREF}
C {opin.sym} -280 -210 0 0 {name=p4 lab=WP}
C {opin.sym} -280 -180 0 0 {name=p5 lab=WN}
C {iopin.sym} -280 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MWSa l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VBW}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MWS_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MWSb l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=MWS_1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=MWS_2}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MWSc l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=MWS_2}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=MWS_3}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MWSd l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=MWS_3}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MWBa l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 sig_type=std_logic lab=MWB_1}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 660 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MWBb l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=MWB_2}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=MWB_1}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MWBc l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l25 sig_type=std_logic lab=MWB_3}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 980 -30 0 1 {name=l27 sig_type=std_logic lab=MWB_2}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=MWBd l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l29 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 sig_type=std_logic lab=MWB_3}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MTPa l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l33 sig_type=std_logic lab=MTP_1}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1300 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MTPb l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l37 sig_type=std_logic lab=MTP_2}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1460 -30 0 1 {name=l39 sig_type=std_logic lab=MTP_1}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MTPc l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 sig_type=std_logic lab=MTP_3}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 sig_type=std_logic lab=MTP_2}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MTPd l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l45 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1780 -30 0 1 {name=l47 sig_type=std_logic lab=MTP_3}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MFP1 l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 120 0 0 {name=l50 sig_type=std_logic lab=MP}
C {lab_pin.sym} 20 90 0 1 {name=l51 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 120 0 0 {name=MFP2 l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 1 {name=l53 sig_type=std_logic lab=WP}
C {lab_pin.sym} 140 120 0 0 {name=l54 sig_type=std_logic lab=WP}
C {lab_pin.sym} 180 90 0 1 {name=l55 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 120 0 1 {name=l56 sig_type=std_logic lab=TP}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MLP1a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l57 sig_type=std_logic lab=DP}
C {lab_pin.sym} 300 120 0 0 {name=l58 sig_type=std_logic lab=DP}
C {lab_pin.sym} 340 150 0 1 {name=l59 sig_type=std_logic lab=MLP1_1}
C {lab_pin.sym} 340 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MLP1b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l61 sig_type=std_logic lab=MLP1_1}
C {lab_pin.sym} 460 120 0 0 {name=l62 sig_type=std_logic lab=DP}
C {lab_pin.sym} 500 150 0 1 {name=l63 sig_type=std_logic lab=MLP1_2}
C {lab_pin.sym} 500 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 120 0 0 {name=MLP1c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l65 sig_type=std_logic lab=MLP1_2}
C {lab_pin.sym} 620 120 0 0 {name=l66 sig_type=std_logic lab=DP}
C {lab_pin.sym} 660 150 0 1 {name=l67 sig_type=std_logic lab=MLP1_3}
C {lab_pin.sym} 660 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MLP1d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l69 sig_type=std_logic lab=MLP1_3}
C {lab_pin.sym} 780 120 0 0 {name=l70 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 150 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 120 0 0 {name=MLP2a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 90 0 1 {name=l73 sig_type=std_logic lab=WP}
C {lab_pin.sym} 940 120 0 0 {name=l74 sig_type=std_logic lab=DP}
C {lab_pin.sym} 980 150 0 1 {name=l75 sig_type=std_logic lab=MLP2_1}
C {lab_pin.sym} 980 120 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MLP2b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 90 0 1 {name=l77 sig_type=std_logic lab=MLP2_1}
C {lab_pin.sym} 1100 120 0 0 {name=l78 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1140 150 0 1 {name=l79 sig_type=std_logic lab=MLP2_2}
C {lab_pin.sym} 1140 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 120 0 0 {name=MLP2c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 90 0 1 {name=l81 sig_type=std_logic lab=MLP2_2}
C {lab_pin.sym} 1260 120 0 0 {name=l82 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1300 150 0 1 {name=l83 sig_type=std_logic lab=MLP2_3}
C {lab_pin.sym} 1300 120 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 120 0 0 {name=MLP2d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=l85 sig_type=std_logic lab=MLP2_3}
C {lab_pin.sym} 1420 120 0 0 {name=l86 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1460 150 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=MTNa l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l89 sig_type=std_logic lab=MTN_1}
C {lab_pin.sym} 1580 120 0 0 {name=l90 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1620 90 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=MTNb l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l93 sig_type=std_logic lab=MTN_2}
C {lab_pin.sym} 1740 120 0 0 {name=l94 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 1780 90 0 1 {name=l95 sig_type=std_logic lab=MTN_1}
C {lab_pin.sym} 1780 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MTNc l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l97 sig_type=std_logic lab=MTN_3}
C {lab_pin.sym} -20 240 0 0 {name=l98 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 20 210 0 1 {name=l99 sig_type=std_logic lab=MTN_2}
C {lab_pin.sym} 20 240 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 240 0 0 {name=MTNd l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l101 sig_type=std_logic lab=TN}
C {lab_pin.sym} 140 240 0 0 {name=l102 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 180 210 0 1 {name=l103 sig_type=std_logic lab=MTN_3}
C {lab_pin.sym} 180 240 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=MFN1 l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l105 sig_type=std_logic lab=DN}
C {lab_pin.sym} 300 240 0 0 {name=l106 sig_type=std_logic lab=MN}
C {lab_pin.sym} 340 210 0 1 {name=l107 sig_type=std_logic lab=TN}
C {lab_pin.sym} 340 240 0 1 {name=l108 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=MFN2 l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l109 sig_type=std_logic lab=WN}
C {lab_pin.sym} 460 240 0 0 {name=l110 sig_type=std_logic lab=WN}
C {lab_pin.sym} 500 210 0 1 {name=l111 sig_type=std_logic lab=TN}
C {lab_pin.sym} 500 240 0 1 {name=l112 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 0 {name=MLN1a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l113 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 240 0 0 {name=l114 sig_type=std_logic lab=DN}
C {lab_pin.sym} 660 270 0 1 {name=l115 sig_type=std_logic lab=MLN1_1}
C {lab_pin.sym} 660 240 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MLN1b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l117 sig_type=std_logic lab=MLN1_1}
C {lab_pin.sym} 780 240 0 0 {name=l118 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 270 0 1 {name=l119 sig_type=std_logic lab=MLN1_2}
C {lab_pin.sym} 820 240 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=MLN1c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l121 sig_type=std_logic lab=MLN1_2}
C {lab_pin.sym} 940 240 0 0 {name=l122 sig_type=std_logic lab=DN}
C {lab_pin.sym} 980 270 0 1 {name=l123 sig_type=std_logic lab=MLN1_3}
C {lab_pin.sym} 980 240 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 240 0 0 {name=MLN1d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 1 {name=l125 sig_type=std_logic lab=MLN1_3}
C {lab_pin.sym} 1100 240 0 0 {name=l126 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1140 270 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 240 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 240 0 0 {name=MLN2a l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l129 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1260 240 0 0 {name=l130 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1300 270 0 1 {name=l131 sig_type=std_logic lab=MLN2_1}
C {lab_pin.sym} 1300 240 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=MLN2b l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l133 sig_type=std_logic lab=MLN2_1}
C {lab_pin.sym} 1420 240 0 0 {name=l134 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1460 270 0 1 {name=l135 sig_type=std_logic lab=MLN2_2}
C {lab_pin.sym} 1460 240 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MLN2c l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l137 sig_type=std_logic lab=MLN2_2}
C {lab_pin.sym} 1580 240 0 0 {name=l138 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 270 0 1 {name=l139 sig_type=std_logic lab=MLN2_3}
C {lab_pin.sym} 1620 240 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MLN2d l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l141 sig_type=std_logic lab=MLN2_3}
C {lab_pin.sym} 1740 240 0 0 {name=l142 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1780 270 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 240 0 1 {name=l144 sig_type=std_logic lab=VSS}
