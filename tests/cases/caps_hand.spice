* caps_hand.spice  --  ideal stand-ins of the capacitor tiles for the caps bench
* The unit holds 120 fF between its plates, 1 fF from TOP and 2 fF from BOT
* to ground. Each array net holds 100 fF per drawn unit, plus the extra
* noted on its line.

.param cap_carea = 1.5e-15

.subckt tile_cmim_unit TOP BOT
Cplates  TOP  BOT  120f
Ctop     TOP  0    1f
Cbot     BOT  0    2f
.ends tile_cmim_unit

* A reads 0.4 % above B
.subckt tile_cap_pair A B BOT
Ca  A  BOT  803.2f
Cb  B  BOT  800f
.ends tile_cap_pair

* C0 reads 10 % above the largest per unit, C3 5 % below
.subckt tile_cap_binary C0 C1 C2 C3 C4 BOT
C0  C0  BOT  110f
C1  C1  BOT  100f
C2  C2  BOT  200f
C3  C3  BOT  380f
C4  C4  BOT  800f
.ends tile_cap_binary

.subckt tile_cap_cstr OUT VSS
Cout  OUT  VSS  1600f
.ends tile_cap_cstr
