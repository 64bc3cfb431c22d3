* ----------------------------------------------------------------------------
* loads.sp  output pin loads and ammeters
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
