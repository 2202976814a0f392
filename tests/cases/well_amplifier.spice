* A cut-down amplifier netlist for the well bench's tests
.subckt amplifier INP INN OUT VREF IREF RST VDD VSS
XCFB1 XN OUT cap_cmim w=8.9e-6 l=8.9e-6 m=1
XMRN1 XN GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRN2 OUT GPR MN WN sg13_hv_pmos w=0.3u
+ l=10u ng=1 m=1
XMRP1 XP GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMRP2 VREF GPR MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN1 XN RSTB MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN2 MN RSTB OUT WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSP2 MP RSTB VREF WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xwell MP MN IREF WP WN VDD VSS pr_well
XMIP RSTB RST VDD VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
.ends
.subckt pr_well MP MN IREF WP WN VDD VSS
XMWSa VBW IREF MWS_1 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMWSb MWS_1 IREF MWS_2 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMWSc MWS_2 IREF MWS_3 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMWSd MWS_3 IREF VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMWBa MWB_1 VBW VDD VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
XMWBb MWB_2 VBW MWB_1 VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
XMWBc MWB_3 VBW MWB_2 VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
XMWBd VBW VBW MWB_3 VDD sg13_hv_pmos w=8u l=5u ng=1 m=1
XMTPa MTP_1 VBW VDD VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTPb MTP_2 VBW MTP_1 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTPc MTP_3 VBW MTP_2 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTPd TP VBW MTP_3 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFP1 DP MP TP TP sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFP2 WP WP TP TP sg13_hv_pmos w=8u l=5u ng=1 m=2
XMLP1a DP DP MLP1_1 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP1b MLP1_1 DP MLP1_2 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP1c MLP1_2 DP MLP1_3 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP1d MLP1_3 DP VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP2a WP DP MLP2_1 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP2b MLP2_1 DP MLP2_2 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP2c MLP2_2 DP MLP2_3 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLP2d MLP2_3 DP VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMTNa MTN_1 VBW VDD VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTNb MTN_2 VBW MTN_1 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTNc MTN_3 VBW MTN_2 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMTNd TN VBW MTN_3 VDD sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFN1 DN MN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2
XMFN2 WN WN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2
XMLN1a DN DN MLN1_1 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN1b MLN1_1 DN MLN1_2 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN1c MLN1_2 DN MLN1_3 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN1d MLN1_3 DN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN2a WN DN MLN2_1 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN2b MLN2_1 DN MLN2_2 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN2c MLN2_2 DN MLN2_3 VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
XMLN2d MLN2_3 DN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=2
.ends
