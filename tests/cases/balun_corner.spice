* balun_corner.spice  --  the tt corner's balun parameters, as signoff's header sets them
.param balun_k=0.75
.param balun_q=12.0
