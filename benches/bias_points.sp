Essmir Minch generator operating points on every range
* ==============================================================================
* bias_points.sp                Middle node and diode VDS of both generators
* ==============================================================================
.include benches/macro.inc

vdd   vdd  0 {vdd}
vrng0 rng0s 0 0
vrng1 rng1s 0 0

* outputs at mid-rail
vmid  mid  0 {vdd/2}
.include benches/outputs_mid.inc

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
* codes 00, 01 and 10, kept as plots op1, op2 and op3
op
set supply = "$&v(vdd)"
alter vrng0 dc = $supply
op
alter vrng0 dc = 0
alter vrng1 dc = $supply
op

* lo range
let ut = op1.v(ut)
let vx = op1.v(xdut.xnbias.vx_lo)
let px = op1.v(vdd) - op1.v(xdut.xpbias.vx_lo)
let nv_lo = vx/ut
let nd_lo = min(op1.v(xdut.vgn_lo) - vx, op1.v(xdut.vcn_lo) - vx)/ut
let pv_lo = px/ut
let pd_lo = min(op1.v(vdd) - op1.v(xdut.vgp_lo) - px, op1.v(vdd) - op1.v(xdut.vcp_lo) - px)/ut
echo "point lo nmos V/UT $&nv_lo diodes $&nd_lo pmos V/UT $&pv_lo diodes $&pd_lo"

* mid range
let ut = op2.v(ut)
let vx = op2.v(xdut.xnbias.vx_mid)
let px = op2.v(vdd) - op2.v(xdut.xpbias.vx_mid)
let nv_mid = vx/ut
let nd_mid = min(op2.v(xdut.vgn_mid) - vx, op2.v(xdut.vcn_mid) - vx)/ut
let pv_mid = px/ut
let pd_mid = min(op2.v(vdd) - op2.v(xdut.vgp_mid) - px, op2.v(vdd) - op2.v(xdut.vcp_mid) - px)/ut
echo "point mid nmos V/UT $&nv_mid diodes $&nd_mid pmos V/UT $&pv_mid diodes $&pd_mid"

* hi range
let ut = op3.v(ut)
let vx = op3.v(xdut.xnbias.vx_hi)
let px = op3.v(vdd) - op3.v(xdut.xpbias.vx_hi)
let nv_hi = vx/ut
let nd_hi = min(op3.v(xdut.vgn_hi) - vx, op3.v(xdut.vcn_hi) - vx)/ut
let pv_hi = px/ut
let pd_hi = min(op3.v(vdd) - op3.v(xdut.vgp_hi) - px, op3.v(vdd) - op3.v(xdut.vcp_hi) - px)/ut
echo "point hi nmos V/UT $&nv_hi diodes $&nd_hi pmos V/UT $&pv_hi diodes $&pd_hi"

let nbias_v   = min(nv_lo, min(nv_mid, nv_hi))
let pbias_v   = min(pv_lo, min(pv_mid, pv_hi))
let nbias_dio = min(nd_lo, min(nd_mid, nd_hi))
let pbias_dio = min(pd_lo, min(pd_mid, pd_hi))
echo "nbias_v_ut = $&nbias_v"
echo "pbias_v_ut = $&pbias_v"
echo "nbias_diode_ut = $&nbias_dio"
echo "pbias_diode_ut = $&pbias_dio"
.endc
.end
