* ============================================================================
*  pce24_fixed_output.spice  --  rectifier stand-in with OUT held at 1 V
* ============================================================================
* OP and ON see 1 kOhm each to VSS, so the balun has a load. OUT is a 1 V
* source, which gives exactly 1 mW into the bench's 1 kOhm.

.subckt rectifier OP ON OUT VSS
Rop   OP   VSS  1k
Ron   ON   VSS  1k
Vout  OUT  VSS  dc 1.0
.ends rectifier
