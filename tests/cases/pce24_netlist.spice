* pce24_netlist.spice  --  rectifier netlist as xschem wrote it at commit 2fc1b10
.subckt rectifier OP ON OUT VSS
*.PININFO OP:I ON:I OUT:O VSS:B
XM3 OP ON OUT OUT sg13_lv_pmos w=2u l=0.13u ng=2 m=16
XM4 ON OP OUT OUT sg13_lv_pmos w=2u l=0.13u ng=2 m=16
XM1 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=8
XM2 ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=8
XC1 OUT VSS cap_cmim w=8.9e-6 l=8.9e-6 m=16
.ends
