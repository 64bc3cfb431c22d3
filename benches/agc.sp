* agc  amplitude-loop steps of the target alone

.include circuits/shaqo.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Core, bias and loop joined as in the top level
* ----------------------------------------------------------------------------

Xmode vdd 0 s3 s2 s1 s0 ok pd arm shaqo_mode
Xbias vdd 0 iref s3 s2 s1 s0 pd arm ib1 ib2 ib3 itarget_bias iota iint ihr vcm
+ vbnc vbpc hold shaqo_bias
Xhead vdd 0 ihr vcm pd ok shaqo_headroom
Xcore vdd 0 n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n idet_i idet_q
+ mute mute_n vbal vbref pd shaqo_core
Xagc vdd 0 idet_i idet_q itarget iota iint ib3 vcm vbnc vbpc hold s3 s2 s1 s0
+ vbal vbref shaqo_agc
Xhold vdd 0 n1 n2 n3 vcm hold mute mute_n ready shaqo_hold

* The bias block's own target output sinks into a diode like the loop's input.
Xtarget_load itarget_bias itarget_bias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Target from the bench
* ----------------------------------------------------------------------------

* 10 uA, then +10 % at 9 us and -10 % of that at 14 us, through 10 Mohm
Vmt     itarget  itsrc  0
Itarget itsrc    0      PWL(0 0 {trise} 10u 9u 10u 9.001u 11u 14u 11u 14.001u 9.9u)
Rtarget itsrc    0      10meg

.control
set n1node = n1
set vcmnode = vcm
.endc
.include benches/nearest.sp

.control
save i(vmip) i(vmt)

* ----------------------------------------------------------------------------
* Final run
* ----------------------------------------------------------------------------

tran 2n 19u 0 2n
let i_p = i(vmip)
let target = i(vmt)
set wr_singlescale
set wr_vecnames
wrdata agc.dat i_p target
echo "code = $code"
.endc
.end
