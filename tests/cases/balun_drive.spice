* balun_drive.spice  --  the nominal drive and the standard mode's secondary, as pce24.py sets them
.param drive_dbm   = 5
.param l_secondary = 600p
