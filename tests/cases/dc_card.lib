* Junction parameters of a made-up hv card for the dc bench's tests.
* Only the ideal current of the bottom component is on, so that the
* budget follows the closed form of the ideal diode.

.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ trj           =  27.0  imax          =  1.0  frev          =  1000.0
+ xjunsti       =  1e-07  xjungat       =  1e-07  swjuncap      =  3
+ swjunexp      =  0  swjunasym     =  0  swgeo         =  1
+ swigate       =  1  iginvlw       =  '0.0 *(1+0.0 /l)*(1+0.0 /w)'  igovw         =  0.0
+ igovdw        =  0.0  wot           =  3e-08  wvaro         =  0.0
+ wvarl         =  0.0  wvarw         =  0.0  dta           =  0.0
+ cjorbot       =  '0.001*sg13g2_hv_nmos_cjorbot'  cjorsti       =  0.001  cjorgat       =  0.001
+ vbirbot       =  1.0  vbirsti       =  1.0  vbirgat       =  1.0
+ pbot          =  0.5  psti          =  0.5  pgat          =  0.5
+ phigbot       =  1.16  phigsti       =  1.16  phiggat       =  1.16
+ idsatrbot     =  '1e-06*sg13g2_hv_nmos_scale'  idsatrsti     =  0.0  idsatrgat     =  0.0
+ csrhbot       =  0.0  csrhsti       =  0.0  csrhgat       =  0.0
+ ctatbot       =  0.0  ctatsti       =  0.0  ctatgat       =  0.0
+ mefftatbot    =  0.25  mefftatsti    =  0.25  mefftatgat    =  0.25
+ cbbtbot       =  0.0  cbbtsti       =  0.0  cbbtgat       =  0.0
+ fbbtrbot      =  1000000000.0  fbbtrsti      =  1000000000.0  fbbtrgat      =  1000000000.0
+ stfbbtbot     =  -0.001  stfbbtsti     =  -0.001  stfbbtgat     =  -0.001
+ vbrbot        =  2000.0  vbrsti        =  2000.0  vbrgat        =  2000.0
+ pbrbot        =  4.0  pbrsti        =  4.0  pbrgat        =  4.0

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ trj           =  27.0  imax          =  1.0  frev          =  1000.0
+ xjunsti       =  1e-07  xjungat       =  1e-07  swjuncap      =  3
+ swjunexp      =  0  swjunasym     =  0  swgeo         =  1
+ swigate       =  1  iginvlw       =  '0.0 *(1+0.0 /l)*(1+0.0 /w)'  igovw         =  0.0
+ igovdw        =  0.0  wot           =  3e-08  wvaro         =  0.0
+ wvarl         =  0.0  wvarw         =  0.0  dta           =  0.0
+ cjorbot       =  0.001  cjorsti       =  0.001  cjorgat       =  0.001
+ vbirbot       =  1.0  vbirsti       =  1.0  vbirgat       =  1.0
+ pbot          =  0.5  psti          =  0.5  pgat          =  0.5
+ phigbot       =  1.16  phigsti       =  1.16  phiggat       =  1.16
+ idsatrbot     =  2e-06  idsatrsti     =  0.0  idsatrgat     =  0.0
+ csrhbot       =  0.0  csrhsti       =  0.0  csrhgat       =  0.0
+ ctatbot       =  0.0  ctatsti       =  0.0  ctatgat       =  0.0
+ mefftatbot    =  0.25  mefftatsti    =  0.25  mefftatgat    =  0.25
+ cbbtbot       =  0.0  cbbtsti       =  0.0  cbbtgat       =  0.0
+ fbbtrbot      =  1000000000.0  fbbtrsti      =  1000000000.0  fbbtrgat      =  1000000000.0
+ stfbbtbot     =  -0.001  stfbbtsti     =  -0.001  stfbbtgat     =  -0.001
+ vbrbot        =  2000.0  vbrsti        =  2000.0  vbrgat        =  2000.0
+ pbrbot        =  4.0  pbrsti        =  4.0  pbrgat        =  4.0
