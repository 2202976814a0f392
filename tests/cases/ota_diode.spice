* ============================================================================
*  ota_diode.spice  --  OTA stand-in whose gain falls off both ways
* ============================================================================
* A transconductance of 0.1 S drives OUT against 1 MOhm and two clamp diodes
* to VREF, so the gain is 1e5 (100 dB) at VREF. It falls to 1e4 (80 dB)
* where one diode's conductance Is / (n Vt) exp(y / (n Vt)) reaches 9 uS,
* at y = n Vt ln(9 uS n Vt / Is) = 0.4502 V either side of VREF, with
* n Vt = 1.934 x 25.865 mV = 50.02 mV at 27 C. The capacitor is there
* because the DC method refuses a netlist that holds none.

.subckt ota XP XN OUT VREF IREF VDD VSS
Gm    VREF OUT  XP XN 0.1
Rout  OUT  VREF 1meg
Dup   OUT  VREF clamp
Ddown VREF OUT  clamp
Riref IREF VSS  1meg
Cout  OUT  VSS  1p
.model clamp d is=5.554e-11 n=1.934
.ends ota
