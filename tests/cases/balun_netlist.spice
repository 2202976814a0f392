* balun_netlist.spice  --  a stand-in rectifier netlist, which balun.sp never includes
.subckt rectifier op on out vss
Rop  op   vss  1k
Ron  on   vss  1k
Rout out  vss  1k
.ends rectifier
