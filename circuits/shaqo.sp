* ----------------------------------------------------------------------------
* shaqo.sp  10 MHz quadrature current source, top level
* ----------------------------------------------------------------------------

.include core.sp
.include bias.sp
.include agc.sp
.include hold.sp
.include mode.sp
.include headroom.sp

.subckt shaqo vdd vss iref scale3 scale2 scale1 scale0 i_p i_n q_p q_n ready

Xmode vdd vss scale3 scale2 scale1 scale0 ok pd arm shaqo_mode

Xbias vdd vss iref scale3 scale2 scale1 scale0 pd arm ib1 ib2 ib3 itarget iota
+ iint ihr vcm vbnc vbpc hold shaqo_bias

Xhead vdd vss ihr vcm pd ok shaqo_headroom

Xcore vdd vss n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idet_i
+ idet_q mute mute_n vbal vbref pd shaqo_core

Xhold vdd vss n1 n2 n3 vcm hold mute mute_n ready shaqo_hold

* The loop's share of Ib3 is sunk from the same net as the fixed part.
Xagc vdd vss idet_i idet_q itarget iota iint ib3 vcm vbnc vbpc hold scale3
+ scale2 scale1 scale0 vbal vbref shaqo_agc

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Xcw_ib1     ib1     vss cparasitic c=10f
Xcw_ib2     ib2     vss cparasitic c=10f
Xcw_ib3     ib3     vss cparasitic c=15f
Xcw_itarget itarget vss cparasitic c=10f
Xcw_iota    iota    vss cparasitic c=10f
Xcw_vcm     vcm     vss cparasitic c=20f
Xcw_vbnc    vbnc    vss cparasitic c=20f
Xcw_vbpc    vbpc    vss cparasitic c=20f
Xcw_hold    hold    vss cparasitic c=15f
Xcw_idet_i  idet_i  vss cparasitic c=10f
Xcw_idet_q  idet_q  vss cparasitic c=10f
Xcw_vbal    vbal    vss cparasitic c=10f
Xcw_vbref   vbref   vss cparasitic c=10f

.ends shaqo
