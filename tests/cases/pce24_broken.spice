* ============================================================================
*  pce24_broken.spice  --  rectifier stand-in that ngspice refuses
* ============================================================================
* The subcircuit names a model that no library defines.

.subckt rectifier OP ON OUT VSS
XM1 OP ON VSS VSS no_such_model w=2u l=0.13u
.ends rectifier
