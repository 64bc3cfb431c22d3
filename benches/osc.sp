* osc  whole oscillator at the scale code nearest 10 MHz

.include circuits/shaqo.sp
.include benches/harness.sp

Xdut vdd_ip 0 iref s3 s2 s1 s0 i_p i_n q_p q_n ready shaqo

.control
set n1node = xdut.n1
set vcmnode = xdut.vcm
.endc
.include benches/nearest.sp

.control
save i(vmip) i(vmin) i(vmqp) i(vmqn) i(vdd) v(vdd) v(xdut.n1) v(xdut.vcm)
save v(xdut.hold)

* Ib3 is read from the devices of the bias and the loop that sink and source
* the ib3 net, because the core is drawn and its devices are renumbered. The
* fixed part and the loop output sink, and the proportional term sources
* through its code switches.
save @n.xdut.xbias.xo3c.nsg13_hv_nmos[ids]
save @n.xdut.xagc.xnoc.nsg13_hv_nmos[ids] @n.xdut.xagc.xsp0.nsg13_hv_pmos[ids]
save @n.xdut.xagc.xsp1.nsg13_hv_pmos[ids] @n.xdut.xagc.xsp2.nsg13_hv_pmos[ids]
save @n.xdut.xagc.xsp3.nsg13_hv_pmos[ids]

* ----------------------------------------------------------------------------
* Final run
* ----------------------------------------------------------------------------

* 13 us leaves at least 4 us of steady oscillation after the slowest start-up,
* and the figures are read over the last 4 us.
tran 1n 13u 0 1n
let i_p = i(vmip)
let i_n = i(vmin)
let q_p = i(vmqp)
let q_n = i(vmqn)
let i_vdd = -i(vdd)
let v_vdd = v(vdd)
let v1 = v(xdut.n1) - v(xdut.vcm)
let hold = v(xdut.hold)
let i_loop = abs(@n.xdut.xagc.xnoc.nsg13_hv_nmos[ids])
let i_prop = abs(@n.xdut.xagc.xsp0.nsg13_hv_pmos[ids]) + abs(@n.xdut.xagc.xsp1.nsg13_hv_pmos[ids])
let i_prop = i_prop + abs(@n.xdut.xagc.xsp2.nsg13_hv_pmos[ids]) + abs(@n.xdut.xagc.xsp3.nsg13_hv_pmos[ids])
let i_fixed = abs(@n.xdut.xbias.xo3c.nsg13_hv_nmos[ids])
let i_ib3 = i_fixed + i_loop - i_prop
set wr_singlescale
set wr_vecnames
wrdata osc.dat i_p i_n q_p q_n i_vdd v_vdd v1 hold i_loop i_prop i_ib3
echo "code = $code"
.endc
.end
