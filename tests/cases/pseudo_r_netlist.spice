* amplifier subcircuit as xschem writes it, with a stand-in OTA whose
* devices share the amplifier's net names
.subckt amplifier INP INN OUT VREF IREF RST VDD VSS
*.PININFO INP:I INN:I OUT:O VREF:I IREF:I RST:I VDD:B VSS:B
XCIN1 XP INP cap_cmim w=8.9e-6 l=8.9e-6 m=100
XCIN2 XN INN cap_cmim w=8.9e-6 l=8.9e-6 m=100
XCFB1 XN OUT cap_cmim w=8.9e-6 l=8.9e-6 m=1
XCFB2 XP VREF cap_cmim w=8.9e-6 l=8.9e-6 m=1
XMRN1 XN GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRN2 OUT GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRP1 XP GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRP2 VREF GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN1 XN RSTB MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN2 MN RSTB OUT WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSP2 MP RSTB VREF WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMIP RSTB RST VDD VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
XMIN RSTB RST VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
xota XP XN OUT VREF IREF VDD VSS ota
xbias VREF IREF GPR VDD VSS pr_bias
.ends

.subckt ota XP XN OUT VREF IREF VDD VSS
XM1 D1 XP S VDD sg13_hv_pmos w=8u l=5u ng=1 m=24
XM2 D2 XN S VDD sg13_hv_pmos w=8u l=5u ng=1 m=24
.ends
