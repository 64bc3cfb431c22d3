* ----------------------------------------------------------------------------
* harness.sp  supply, reference, scale pins and output loads
* ----------------------------------------------------------------------------

.param trise  = 1u
.param ripple = 0
.param b3 = 0 b2 = 1 b1 = 1 b0 = 0

* ----------------------------------------------------------------------------
* Supply ramp and tone
* ----------------------------------------------------------------------------

Vdd    vdd    vddac  PWL(0 0 {trise} {vdd})
Vtone  vddac  0      SIN(0 {ripple} 1meg)

* the IP's own vdd pin, through an ammeter
Vmdd   vdd    vdd_ip 0

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* A cascoded generator on the supply: the source, its 10 Mohm and its 1 pF
* all return to vdd, so the supply tone reaches iref through the 1 pF.
Iref   vdd  iref  PWL(0 0 {trise} 10u)
Rref   vdd  iref  10meg
Cref   vdd  iref  1p

* ----------------------------------------------------------------------------
* Scale pins
* ----------------------------------------------------------------------------

* A logic 1 follows the supply ramp, driven through 1 kohm
Vs3  s3d  0  PWL(0 0 {trise} {b3*vdd})
Vs2  s2d  0  PWL(0 0 {trise} {b2*vdd})
Vs1  s1d  0  PWL(0 0 {trise} {b1*vdd})
Vs0  s0d  0  PWL(0 0 {trise} {b0*vdd})
Rs3  s3d  s3  1k
Rs2  s2d  s2  1k
Rs1  s1d  s1  1k
Rs0  s0d  s0  1k

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

* Injector and lock-in inputs, 1 kohm and 2 pF to vdd/2; the 0 V sources
* read each pin's current, positive out of the pin.
Vload  vlsrc  0  PWL(0 0 {trise} {vdd/2})
Rload  vlsrc  vload  10

Vmip  i_p  lip  0
Vmin  i_n  lin  0
Vmqp  q_p  lqp  0
Vmqn  q_n  lqn  0
Rip   lip  vload  1k
Rin   lin  vload  1k
Rqp   lqp  vload  1k
Rqn   lqn  vload  1k
Cip   lip  vload  2p
Cin   lin  vload  2p
Cqp   lqp  vload  2p
Cqn   lqn  vload  2p

* ready into a level shifter's input
Cready ready  0  50f
