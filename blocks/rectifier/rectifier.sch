v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rectifier.sch  --  24 GHz complementary cross-coupled rectifier} -300 -340 0 0 0.4 0.4 {}
T {NMOS pair: 5 units of nmos_lv_unit per side. PMOS pair: 10 units of pmos_lv_unit per side, n-well on OUT.} -300 -300 0 0 0.25 0.25 {}
T {C_STR: 16 units of cmim_unit, top plate on OUT.} -300 -270 0 0 0.25 0.25 {}
C {ipin.sym} -280 -200 0 0 {name=p1 lab=OP}
C {ipin.sym} -280 -170 0 0 {name=p2 lab=ON}
C {opin.sym} -280 -140 0 0 {name=p3 lab=OUT}
C {iopin.sym} -280 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=2u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=2u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -100 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -70 0 1 {name=l7 sig_type=std_logic lab=ON}
C {lab_pin.sym} 180 -100 0 0 {name=l8 sig_type=std_logic lab=OP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=2u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=2u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=ON}
C {lab_pin.sym} 220 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l16 sig_type=std_logic lab=OP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=8.9e-6 l=8.9e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
