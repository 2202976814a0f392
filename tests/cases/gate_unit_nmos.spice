* gate_unit_nmos.spice  --  one nmos_lv_unit of 1 um fingers as Magic's rc extraction writes it
.subckt tile_nmos_unit D G S VSS
X0 D__label2xt0 G__label1xt0 S__label0xt0 VSS__label3xt0 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S__label0xt1 G__label1xt0 D__label2xt0 VSS__label3xt1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 D D__label2xt0 5.72292
Rw1 S S__label0xt0 6.42616
Rw2 S S__label0xt1 6.42573
Rw3 G G__label1xt0 7.58816
Rw4 VSS VSS__label3xt0 19.1314
Rw5 VSS VSS__label3xt1 19.1314
Rw6 VSS__label3xt0 VSS__label3xt1 339.326
Cw0 D__label2xt0 G__label1xt0 5.294e-17
Cw1 D__label2xt0 S__label0xt0 1.2557e-16
Cw2 D__label2xt0 S__label0xt1 1.2557e-16
Cw3 D__label2xt0 VSS 7.87e-18
Cw4 G__label1xt0 S__label0xt0 4.36e-17
Cw5 G__label1xt0 S__label0xt1 4.36e-17
Cw6 G__label1xt0 VSS 2.9836e-16
Cw7 S__label0xt0 VSS 1.1126e-16
Cw8 S__label0xt1 VSS 1.1126e-16
.ends tile_nmos_unit
