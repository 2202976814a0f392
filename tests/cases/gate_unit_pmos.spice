* gate_unit_pmos.spice  --  one pmos_lv_unit of 1 um fingers as Magic's rc extraction writes it
.subckt tile_pmos_unit D G S W
X0 D__label2xt0 G__label1xt0 S__label0xt0 W__label3xt0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S__label0xt1 G__label1xt0 D__label2xt0 W__label3xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 D D__label2xt0 5.72292
Rw1 S S__label0xt0 6.42616
Rw2 S S__label0xt1 6.42573
Rw3 G G__label1xt0 7.58816
Rw4 W W__label3xt0 0.604542
Cw0 D__label2xt0 G__label1xt0 5.294e-17
Cw1 D__label2xt0 S__label0xt0 1.2557e-16
Cw2 D__label2xt0 S__label0xt1 1.2557e-16
Cw3 D__label2xt0 W__label3xt0 1.369e-17
Cw4 G__label1xt0 S__label0xt0 4.36e-17
Cw5 G__label1xt0 S__label0xt1 4.36e-17
Cw6 G__label1xt0 W__label3xt0 2.8743e-16
Cw7 G__label1xt0 untied_substrate 2.12e-17
Cw8 S__label0xt0 W__label3xt0 1.1476e-16
Cw9 S__label0xt1 W__label3xt0 1.1476e-16
Cw10 W__label3xt0 untied_substrate 6.8941e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tile_pmos_unit
