bias  start-up, scale range and supply tone of shaqo_bias
* ----------------------------------------------------------------------------
* bias.sp  start-up, code range and supply tone of the bias block
* ----------------------------------------------------------------------------

.include circuits/bias.sp

* ============================================================================
* Supply and reference
* ============================================================================

* ramp to vdd in 1 us, 10 mV 1 MHz tone from 6 us
Vramp     vsup   0      PWL(0 0 1u {vdd})
Vtone     vdd    vsup   SIN(0 10m 1MEG 6u)
Vdd_dut   vdd    vdd_dut 0

* reference as a cascoded generator returning to vdd
Iref      vdd    iref   PWL(0 0 1u 10u)
Rref      vdd    iref   10Meg
Cref      vdd    iref   1p

* ============================================================================
* Scale code
* ============================================================================

* N = 6 to 15 us, N = 1 to 17 us, then N = 15
Vc3       c3     0      PWL(0 0 17u 0 17.001u 1)
Vc2       c2     0      PWL(0 1 15u 1 15.001u 0 17u 0 17.001u 1)
Vc1       c1     0      PWL(0 1 15u 1 15.001u 0 17u 0 17.001u 1)
Vc0       c0     0      PWL(0 0 15u 0 15.001u 1)
Bs3       s3     0      V = v(vdd) * v(c3)
Bs2       s2     0      V = v(vdd) * v(c2)
Bs1       s1     0      V = v(vdd) * v(c1)
Bs0       s0     0      V = v(vdd) * v(c0)
Rs3       s3     scale3 1k
Rs2       s2     scale2 1k
Rs1       s1     scale1 1k
Rs0       s0     scale0 1k

* ============================================================================
* Block and loads
* ============================================================================

* power-down and hold request idle, as at every non-zero code with headroom
Xdut      vdd_dut 0 iref scale3 scale2 scale1 scale0 0 0 ib1 ib2 ib3 itarget
+ iota iint ihr vcm vbnc vbpc hold shaqo_bias

* gates of the three hold switches
Chold     hold   0      40f

* receiving PMOS diodes
Vm1       l1     ib1    0
Vm2       l2     ib2    0
Vm3       l3     ib3    0
Vmt       lt     itarget 0
Vmo       lo     iota   0
Vmi       li     iint   0
Vmh       lh     ihr    0
XL1       l1     l1     vdd    vdd  sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2       l2     l2     vdd    vdd  sg13_hv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XL3       l3     l3     vdd    vdd  sg13_hv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XLt       lt     lt     vdd    vdd  sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLo       lo     lo     vdd    vdd  sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLi       li     li     vdd    vdd  sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLh       lh     lh     vdd    vdd  sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate loads
Cvcm      vcm    0      40f
Cvbnc     vbnc   0      40f
Cvbpc     vbpc   0      40f

.save v(iref) v(vcm) v(vbnc) v(vbpc) v(vdd) i(Vm1) i(Vm2) i(Vm3) i(Vmt) i(Vmo)
+ i(Vmi) i(Vmh)
+ i(Vdd_dut) i(Vramp)

.control
tran 2n 19u

* ----------------------------------------------------------------------------
* Settling at N = 6
* ----------------------------------------------------------------------------

let n_out = 10
let settle = 0
let settled = 1
let k = 0
while k < n_out
  if k = 0
    let x = i(Vm1)
  end
  if k = 1
    let x = i(Vm2)
  end
  if k = 2
    let x = i(Vm3)
  end
  if k = 3
    let x = i(Vmt)
  end
  if k = 4
    let x = i(Vmo)
  end
  if k = 5
    let x = v(vcm)
  end
  if k = 6
    let x = v(vbnc)
  end
  if k = 7
    let x = v(vbpc)
  end
  if k = 8
    let x = i(Vmi)
  end
  if k = 9
    let x = i(Vmh)
  end
  let fin = -1e30
  meas tran fin find x at=5.95u
  if fin = -1e30
    let settled = 0
  else
    let err = abs(x - fin) / abs(fin)
    let tlast = -1
    meas tran tlast when err=0.02 cross=last from=0 to=5.95u
    if tlast < 0
      let settled = 0
    else
      if tlast > settle
        let settle = tlast
      end
    end
  end
  let k = k + 1
end
if settled = 1
  let settle_us = settle * 1e6
  print settle_us
end

* ----------------------------------------------------------------------------
* Steady values at N = 6
* ----------------------------------------------------------------------------

let vpin = -1
meas tran vpin avg v(iref) from=5.5u to=5.95u
if vpin > 0
  let iref_pin_v = vpin
  print iref_pin_v
end
let vpinmax = -1
meas tran vpinmax max v(iref) from=1.5u to=19u
if vpinmax > 0
  let iref_pin_max_v = vpinmax
  print iref_pin_max_v
end

let a1 = 0
let a2 = 0
let a3 = 0
let at = 0
let ao = 0
meas tran a1 avg i(Vm1) from=5.5u to=5.95u
meas tran a2 avg i(Vm2) from=5.5u to=5.95u
meas tran a3 avg i(Vm3) from=5.5u to=5.95u
meas tran at avg i(Vmt) from=5.5u to=5.95u
meas tran ao avg i(Vmo) from=5.5u to=5.95u
if a1 > 0
  let ib1_ua = a1 * 1e6
  print ib1_ua
end
if a2 > 0
  let ib2_ua = a2 * 1e6
  print ib2_ua
end
if a3 > 0
  let ib3_fixed_ua = a3 * 1e6
  print ib3_fixed_ua
end
if at > 0
  let itarget_ua = at * 1e6
  print itarget_ua
end
if ao > 0
  let iota_ua = ao * 1e6
  print iota_ua
end

let vc = 0
let vn = 0
let vp = 0
let vs = 0
meas tran vc avg v(vcm) from=5.5u to=5.95u
meas tran vn avg v(vbnc) from=5.5u to=5.95u
meas tran vp avg v(vbpc) from=5.5u to=5.95u
meas tran vs avg v(vdd) from=5.5u to=5.95u
if vc > 0
  let vcm_v = vc
  print vcm_v
end
if vn > 0
  let vbnc_v = vn
  print vbnc_v
end
if vp > 0
  let vdd_minus_vbpc_v = vs - vp
  print vdd_minus_vbpc_v
end

* own supply pin, and everything the bench draws from vdd
let idut = 0
let itot = 0
meas tran idut avg i(Vdd_dut) from=5.5u to=5.95u
meas tran itot avg i(Vramp) from=5.5u to=5.95u
if idut > 0
  let idd_bias_ua = idut * 1e6
  print idd_bias_ua
end
if itot < 0
  let idd_total_ua = -itot * 1e6
  print idd_total_ua
end

* ----------------------------------------------------------------------------
* Codes 1 and 15
* ----------------------------------------------------------------------------

let b1 = 0
let b2 = 0
let b3 = 0
let bt = 0
let bo = 0
meas tran b1 avg i(Vm1) from=15.9u to=16.9u
meas tran b2 avg i(Vm2) from=15.9u to=16.9u
meas tran b3 avg i(Vm3) from=15.9u to=16.9u
meas tran bt avg i(Vmt) from=15.9u to=16.9u
meas tran bo avg i(Vmo) from=15.9u to=16.9u
if b1 > 0
  let ib1_n1_ua = b1 * 1e6
  print ib1_n1_ua
end
if b2 > 0
  let ib2_n1_ua = b2 * 1e6
  print ib2_n1_ua
end
if b3 > 0
  let ib3_fixed_n1_ua = b3 * 1e6
  print ib3_fixed_n1_ua
end
if bt > 0
  let itarget_n1_ua = bt * 1e6
  print itarget_n1_ua
end
if bo > 0
  let iota_n1_ua = bo * 1e6
  print iota_n1_ua
end

let c1 = 0
let c2 = 0
let c3 = 0
let ct = 0
let co = 0
meas tran c1 avg i(Vm1) from=17.9u to=18.9u
meas tran c2 avg i(Vm2) from=17.9u to=18.9u
meas tran c3 avg i(Vm3) from=17.9u to=18.9u
meas tran ct avg i(Vmt) from=17.9u to=18.9u
meas tran co avg i(Vmo) from=17.9u to=18.9u
if c1 > 0
  let ib1_n15_ua = c1 * 1e6
  print ib1_n15_ua
end
if c2 > 0
  let ib2_n15_ua = c2 * 1e6
  print ib2_n15_ua
end
if c3 > 0
  let ib3_fixed_n15_ua = c3 * 1e6
  print ib3_fixed_n15_ua
end
if ct > 0
  let itarget_n15_ua = ct * 1e6
  print itarget_n15_ua
end
if co > 0
  let iota_n15_ua = co * 1e6
  print iota_n15_ua
end

* ----------------------------------------------------------------------------
* Supply tone at N = 6
* ----------------------------------------------------------------------------

let rmax = 0
let rmin = 0
let ravg = 0
meas tran rmax max i(Vm2) from=7u to=15u
meas tran rmin min i(Vm2) from=7u to=15u
meas tran ravg avg i(Vm2) from=7u to=15u
if ravg > 0
  let ib2_ripple_pct = 50 * (rmax - rmin) / ravg
  print ib2_ripple_pct
end
.endc

.end
