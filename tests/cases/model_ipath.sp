* model_ipath.sp : ipath_rc values as the gain parser reads them
.subckt ipath_rc iout vi_preset vi vdd vss
Ci        iout     vss      {6p*cfac}     $ integrator
Rripple   iout     vi       {20k*rfac}    $ ripple pole
Cripple   vi       vss      {120f*cfac}   $ ripple pole
Rtop      div_top  iout     {1.2k*rfac}
.ends ipath_rc
