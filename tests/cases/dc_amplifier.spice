* A cut-down amplifier netlist for the dc bench's tests
.subckt amplifier INP INN OUT VREF IREF RST VDD VSS
XCIN1 XP INP cap_cmim w=8.9e-6 l=8.9e-6 m=100
XMRP1 XP GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRP2 VREF GPR MP WP sg13_hv_pmos w=0.3u
+ l=10u ng=1 m=1
XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSP2 MP RSTB VREF WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMIN RSTB RST VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
xota XP XN OUT VREF IREF VDD VSS ota
xwell MP MN IREF WP WN VDD VSS pr_well
.ends
.subckt ota XP XN OUT VREF IREF VDD VSS
XM1 D1 XP S VDD sg13_hv_pmos w=8u l=5u ng=1 m=24
XM2 D2 XN S VDD sg13_hv_pmos w=8u l=5u ng=1 m=24
.ends
.subckt pr_well MP MN IREF WP WN VDD VSS
XMFP1 DP MP TP TP sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFN1 DN MN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2
.ends
