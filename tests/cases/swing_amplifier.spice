* A cut-down amplifier netlist for the swing bench's tests: the N pair and
* its switches in WN, one P unit in WP, and the well followers' instance
.subckt amplifier INP INN OUT VREF IREF RST VDD VSS
XCIN2 XN INN cap_cmim w=8.9e-6 l=8.9e-6 m=100
XCFB1 XN OUT cap_cmim w=8.9e-6 l=8.9e-6 m=1
XMRN1 XN GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRN2 OUT GPR MN WN sg13_hv_pmos w=0.3u
+ l=10u ng=1 m=1
XMSN1 XN RSTB MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN2 MN RSTB OUT WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRP2 VREF GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xwell MP MN IREF WP WN VDD VSS pr_well
.ends
.subckt pr_well MP MN IREF WP WN VDD VSS
XMFN1 DN MN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFN2 WN WN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2
.ends
