* balun_drive.spice  --  the 24 GHz band, the nominal drive and a secondary, as pce24.py sets them
.param frequency   = 24e9
.param l_primary   = 150p
.param time_step   = 0.5p
.param max_step    = 1p
.param drive_dbm   = 5
.param l_secondary = 600p
