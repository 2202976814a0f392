v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier.sch  --  capacitive-feedback biopotential amplifier} -300 -400 0 0 0.4 0.4 {}
T {Written by blocks/amplifier/schematic.py from its device tables. Edit the tables, not this file.} -300 -360 0 0 0.25 0.25 {}
C {ipin.sym} -280 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -280 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=VREF}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=IREF}
C {ipin.sym} -280 -150 0 0 {name=p6 lab=RST}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -280 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN1 model=cap_cmim w=8.9e-6 l=8.9e-6 m=100 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CIN2 model=cap_cmim w=8.9e-6 l=8.9e-6 m=100 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 sig_type=std_logic lab=XN}
C {lab_pin.sym} 160 30 0 1 {name=l4 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CFB1 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CFB2 model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 480 30 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MRN1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=MN}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MRN2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 820 -30 0 1 {name=l15 sig_type=std_logic lab=MN}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MRP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 980 -30 0 1 {name=l19 sig_type=std_logic lab=MP}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=MRP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1100 0 0 0 {name=l22 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 1140 -30 0 1 {name=l23 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1140 0 0 1 {name=l24 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MSN1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1260 0 0 0 {name=l26 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1300 0 0 1 {name=l28 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MSN2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l29 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 -30 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 0 0 1 {name=l32 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MSP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l37 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1740 0 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 -30 0 1 {name=l39 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1780 0 0 1 {name=l40 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MIP l=5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l41 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -20 120 0 0 {name=l42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 90 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 0 {name=MIN l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l45 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 140 120 0 0 {name=l46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {amplifier/ota.sym} 0 360 0 0 {name=xota}
C {lab_pin.sym} -80 300 0 0 {name=l49 sig_type=std_logic lab=XP}
C {lab_pin.sym} -80 340 0 0 {name=l50 sig_type=std_logic lab=XN}
C {lab_pin.sym} 80 320 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80 380 0 0 {name=l52 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -80 420 0 0 {name=l53 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 360 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 400 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {amplifier/pr_bias.sym} 640 360 0 0 {name=xbias}
C {lab_pin.sym} 560 340 0 0 {name=l56 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 560 380 0 0 {name=l57 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 320 0 1 {name=l58 sig_type=std_logic lab=GPR}
C {lab_pin.sym} 720 360 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {amplifier/pr_well.sym} 1280 360 0 0 {name=xwell}
C {lab_pin.sym} 1200 320 0 0 {name=l61 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1200 360 0 0 {name=l62 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1200 400 0 0 {name=l63 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1360 300 0 1 {name=l64 sig_type=std_logic lab=WP}
C {lab_pin.sym} 1360 340 0 1 {name=l65 sig_type=std_logic lab=WN}
C {lab_pin.sym} 1360 380 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 420 0 1 {name=l67 sig_type=std_logic lab=VSS}
