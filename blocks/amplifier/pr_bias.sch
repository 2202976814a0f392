v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pr_bias.sch  --  gate bias of the pseudo-resistors from a replica} -300 -400 0 0 0.4 0.4 {}
T {Written by blocks/amplifier/schematic.py from its device tables. Edit the tables, not this file.} -300 -360 0 0 0.25 0.25 {}
C {ipin.sym} -280 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -280 -270 0 0 {name=p2 lab=IREF}
C {opin.sym} -280 -240 0 0 {name=p3 lab=GPR}
C {iopin.sym} -280 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD1a l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=PD1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MD1_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MD1b l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=MD1_1}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=MD1_2}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MD1c l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=MD1_2}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=MD1_3}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MD1d l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 sig_type=std_logic lab=MD1_3}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 30 0 1 {name=l15 sig_type=std_logic lab=MD1_4}
C {lab_pin.sym} 500 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MD1e l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 sig_type=std_logic lab=MD1_4}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 30 0 1 {name=l19 sig_type=std_logic lab=MD1_5}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MD1f l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=MD1_5}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=MD1_6}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MD1g l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l25 sig_type=std_logic lab=MD1_6}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 30 0 1 {name=l27 sig_type=std_logic lab=MD1_7}
C {lab_pin.sym} 980 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MD1h l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l29 sig_type=std_logic lab=MD1_7}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1140 30 0 1 {name=l31 sig_type=std_logic lab=MD1_8}
C {lab_pin.sym} 1140 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MD1i l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 sig_type=std_logic lab=MD1_8}
C {lab_pin.sym} 1260 0 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1300 30 0 1 {name=l35 sig_type=std_logic lab=MD1_9}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MD1j l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l37 sig_type=std_logic lab=MD1_9}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1460 30 0 1 {name=l39 sig_type=std_logic lab=MD1_10}
C {lab_pin.sym} 1460 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MD1k l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=MD1_10}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=MD1_11}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MD1l l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l45 sig_type=std_logic lab=MD1_11}
C {lab_pin.sym} 1740 0 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1780 30 0 1 {name=l47 sig_type=std_logic lab=MD1_12}
C {lab_pin.sym} 1780 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MD1m l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l49 sig_type=std_logic lab=MD1_12}
C {lab_pin.sym} -20 120 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 150 0 1 {name=l51 sig_type=std_logic lab=MD1_13}
C {lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 0 {name=MD1n l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l53 sig_type=std_logic lab=MD1_13}
C {lab_pin.sym} 140 120 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 150 0 1 {name=l55 sig_type=std_logic lab=MD1_14}
C {lab_pin.sym} 180 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=MD1o l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l57 sig_type=std_logic lab=MD1_14}
C {lab_pin.sym} 300 120 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 150 0 1 {name=l59 sig_type=std_logic lab=MD1_15}
C {lab_pin.sym} 340 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MD1p l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l61 sig_type=std_logic lab=MD1_15}
C {lab_pin.sym} 460 120 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 120 0 0 {name=MPD1 l=5u w=8u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l65 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 620 120 0 0 {name=l66 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 660 90 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MD2a l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l69 sig_type=std_logic lab=MD2_1}
C {lab_pin.sym} 780 120 0 0 {name=l70 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 820 90 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 120 0 0 {name=MD2b l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l73 sig_type=std_logic lab=MD2_2}
C {lab_pin.sym} 940 120 0 0 {name=l74 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 980 90 0 1 {name=l75 sig_type=std_logic lab=MD2_1}
C {lab_pin.sym} 980 120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 120 0 0 {name=MD2c l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 150 0 1 {name=l77 sig_type=std_logic lab=MD2_3}
C {lab_pin.sym} 1100 120 0 0 {name=l78 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1140 90 0 1 {name=l79 sig_type=std_logic lab=MD2_2}
C {lab_pin.sym} 1140 120 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 120 0 0 {name=MD2d l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l81 sig_type=std_logic lab=MD2_4}
C {lab_pin.sym} 1260 120 0 0 {name=l82 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1300 90 0 1 {name=l83 sig_type=std_logic lab=MD2_3}
C {lab_pin.sym} 1300 120 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 120 0 0 {name=MD2e l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l85 sig_type=std_logic lab=MD2_5}
C {lab_pin.sym} 1420 120 0 0 {name=l86 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1460 90 0 1 {name=l87 sig_type=std_logic lab=MD2_4}
C {lab_pin.sym} 1460 120 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=MD2f l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l89 sig_type=std_logic lab=MD2_6}
C {lab_pin.sym} 1580 120 0 0 {name=l90 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1620 90 0 1 {name=l91 sig_type=std_logic lab=MD2_5}
C {lab_pin.sym} 1620 120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=MD2g l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l93 sig_type=std_logic lab=MD2_7}
C {lab_pin.sym} 1740 120 0 0 {name=l94 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1780 90 0 1 {name=l95 sig_type=std_logic lab=MD2_6}
C {lab_pin.sym} 1780 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MD2h l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l97 sig_type=std_logic lab=MD2_8}
C {lab_pin.sym} -20 240 0 0 {name=l98 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 20 210 0 1 {name=l99 sig_type=std_logic lab=MD2_7}
C {lab_pin.sym} 20 240 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 240 0 0 {name=MD2i l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l101 sig_type=std_logic lab=MD2_9}
C {lab_pin.sym} 140 240 0 0 {name=l102 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 180 210 0 1 {name=l103 sig_type=std_logic lab=MD2_8}
C {lab_pin.sym} 180 240 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=MD2j l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l105 sig_type=std_logic lab=MD2_10}
C {lab_pin.sym} 300 240 0 0 {name=l106 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 340 210 0 1 {name=l107 sig_type=std_logic lab=MD2_9}
C {lab_pin.sym} 340 240 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=MD2k l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l109 sig_type=std_logic lab=MD2_11}
C {lab_pin.sym} 460 240 0 0 {name=l110 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 500 210 0 1 {name=l111 sig_type=std_logic lab=MD2_10}
C {lab_pin.sym} 500 240 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MD2l l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l113 sig_type=std_logic lab=MD2_12}
C {lab_pin.sym} 620 240 0 0 {name=l114 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 660 210 0 1 {name=l115 sig_type=std_logic lab=MD2_11}
C {lab_pin.sym} 660 240 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MD2m l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l117 sig_type=std_logic lab=MD2_13}
C {lab_pin.sym} 780 240 0 0 {name=l118 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 820 210 0 1 {name=l119 sig_type=std_logic lab=MD2_12}
C {lab_pin.sym} 820 240 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=MD2n l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l121 sig_type=std_logic lab=MD2_14}
C {lab_pin.sym} 940 240 0 0 {name=l122 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 980 210 0 1 {name=l123 sig_type=std_logic lab=MD2_13}
C {lab_pin.sym} 980 240 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 240 0 0 {name=MD2o l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 1 {name=l125 sig_type=std_logic lab=MD2_15}
C {lab_pin.sym} 1100 240 0 0 {name=l126 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1140 210 0 1 {name=l127 sig_type=std_logic lab=MD2_14}
C {lab_pin.sym} 1140 240 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MD2p l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l129 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1260 240 0 0 {name=l130 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1300 210 0 1 {name=l131 sig_type=std_logic lab=MD2_15}
C {lab_pin.sym} 1300 240 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=MND2 l=8u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l133 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1420 240 0 0 {name=l134 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1460 270 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 240 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MD3a l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l137 sig_type=std_logic lab=GREP}
C {lab_pin.sym} 1580 240 0 0 {name=l138 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1620 270 0 1 {name=l139 sig_type=std_logic lab=MD3_1}
C {lab_pin.sym} 1620 240 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 240 0 0 {name=MD3b l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l141 sig_type=std_logic lab=MD3_1}
C {lab_pin.sym} 1740 240 0 0 {name=l142 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1780 270 0 1 {name=l143 sig_type=std_logic lab=MD3_2}
C {lab_pin.sym} 1780 240 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MD3c l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l145 sig_type=std_logic lab=MD3_2}
C {lab_pin.sym} -20 360 0 0 {name=l146 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 20 390 0 1 {name=l147 sig_type=std_logic lab=MD3_3}
C {lab_pin.sym} 20 360 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 360 0 0 {name=MD3d l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 1 {name=l149 sig_type=std_logic lab=MD3_3}
C {lab_pin.sym} 140 360 0 0 {name=l150 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 180 390 0 1 {name=l151 sig_type=std_logic lab=MD3_4}
C {lab_pin.sym} 180 360 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 360 0 0 {name=MD3e l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l153 sig_type=std_logic lab=MD3_4}
C {lab_pin.sym} 300 360 0 0 {name=l154 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 340 390 0 1 {name=l155 sig_type=std_logic lab=MD3_5}
C {lab_pin.sym} 340 360 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 360 0 0 {name=MD3f l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l157 sig_type=std_logic lab=MD3_5}
C {lab_pin.sym} 460 360 0 0 {name=l158 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 500 390 0 1 {name=l159 sig_type=std_logic lab=MD3_6}
C {lab_pin.sym} 500 360 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 360 0 0 {name=MD3g l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l161 sig_type=std_logic lab=MD3_6}
C {lab_pin.sym} 620 360 0 0 {name=l162 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 660 390 0 1 {name=l163 sig_type=std_logic lab=MD3_7}
C {lab_pin.sym} 660 360 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MD3h l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l165 sig_type=std_logic lab=MD3_7}
C {lab_pin.sym} 780 360 0 0 {name=l166 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 820 390 0 1 {name=l167 sig_type=std_logic lab=MD3_8}
C {lab_pin.sym} 820 360 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 360 0 0 {name=MD3i l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l169 sig_type=std_logic lab=MD3_8}
C {lab_pin.sym} 940 360 0 0 {name=l170 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 980 390 0 1 {name=l171 sig_type=std_logic lab=MD3_9}
C {lab_pin.sym} 980 360 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 360 0 0 {name=MD3j l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l173 sig_type=std_logic lab=MD3_9}
C {lab_pin.sym} 1100 360 0 0 {name=l174 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1140 390 0 1 {name=l175 sig_type=std_logic lab=MD3_10}
C {lab_pin.sym} 1140 360 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 360 0 0 {name=MD3k l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 1 {name=l177 sig_type=std_logic lab=MD3_10}
C {lab_pin.sym} 1260 360 0 0 {name=l178 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1300 390 0 1 {name=l179 sig_type=std_logic lab=MD3_11}
C {lab_pin.sym} 1300 360 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 360 0 0 {name=MD3l l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l181 sig_type=std_logic lab=MD3_11}
C {lab_pin.sym} 1420 360 0 0 {name=l182 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1460 390 0 1 {name=l183 sig_type=std_logic lab=MD3_12}
C {lab_pin.sym} 1460 360 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 360 0 0 {name=MD3m l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l185 sig_type=std_logic lab=MD3_12}
C {lab_pin.sym} 1580 360 0 0 {name=l186 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1620 390 0 1 {name=l187 sig_type=std_logic lab=MD3_13}
C {lab_pin.sym} 1620 360 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 360 0 0 {name=MD3n l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l189 sig_type=std_logic lab=MD3_13}
C {lab_pin.sym} 1740 360 0 0 {name=l190 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1780 390 0 1 {name=l191 sig_type=std_logic lab=MD3_14}
C {lab_pin.sym} 1780 360 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MD3o l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l193 sig_type=std_logic lab=MD3_14}
C {lab_pin.sym} -20 480 0 0 {name=l194 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 20 510 0 1 {name=l195 sig_type=std_logic lab=MD3_15}
C {lab_pin.sym} 20 480 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 480 0 0 {name=MD3p l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 1 {name=l197 sig_type=std_logic lab=MD3_15}
C {lab_pin.sym} 140 480 0 0 {name=l198 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 180 510 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=MREP l=10u w=0.3u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l201 sig_type=std_logic lab=GREP}
C {lab_pin.sym} 300 480 0 0 {name=l202 sig_type=std_logic lab=GREP}
C {lab_pin.sym} 340 450 0 1 {name=l203 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 480 0 1 {name=l204 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 480 0 0 {name=MPF l=5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l205 sig_type=std_logic lab=NA}
C {lab_pin.sym} 460 480 0 0 {name=l206 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 500 450 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 480 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=MPA l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l210 sig_type=std_logic lab=GREP}
C {lab_pin.sym} 660 450 0 1 {name=l211 sig_type=std_logic lab=NA}
C {lab_pin.sym} 660 480 0 1 {name=l212 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MPB l=5u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l213 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 780 480 0 0 {name=l214 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 820 450 0 1 {name=l215 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 480 0 1 {name=l216 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 480 0 0 {name=MPS l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l217 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 940 480 0 0 {name=l218 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 980 450 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 480 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 480 0 0 {name=MND3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l221 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 1100 480 0 0 {name=l222 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 1140 510 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 480 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MNS l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l225 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 1260 480 0 0 {name=l226 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 1300 510 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l228 sig_type=std_logic lab=VSS}
