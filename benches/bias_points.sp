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

* A failed let keeps its old value, so each figure starts at a failing one.

* lo range
let nv_lo = -1000
let nd_lo = -1000
let pv_lo = -1000
let pd_lo = -1000
let nv_lo = op1.v(xdut.xnbias.vx_lo)/op1.v(ut)
let nd_lo = min(op1.v(xdut.vgn_lo) - op1.v(xdut.xnbias.vx_lo), op1.v(xdut.vcn_lo) - op1.v(xdut.xnbias.vx_lo))/op1.v(ut)
let pv_lo = (op1.v(vdd) - op1.v(xdut.xpbias.vx_lo))/op1.v(ut)
let pd_lo = min(op1.v(vdd) - op1.v(xdut.vgp_lo) - (op1.v(vdd) - op1.v(xdut.xpbias.vx_lo)), op1.v(vdd) - op1.v(xdut.vcp_lo) - (op1.v(vdd) - op1.v(xdut.xpbias.vx_lo)))/op1.v(ut)
echo "point lo nmos V/UT $&nv_lo diodes $&nd_lo pmos V/UT $&pv_lo diodes $&pd_lo"

* mid range
let nv_mid = -1000
let nd_mid = -1000
let pv_mid = -1000
let pd_mid = -1000
let nv_mid = op2.v(xdut.xnbias.vx_mid)/op2.v(ut)
let nd_mid = min(op2.v(xdut.vgn_mid) - op2.v(xdut.xnbias.vx_mid), op2.v(xdut.vcn_mid) - op2.v(xdut.xnbias.vx_mid))/op2.v(ut)
let pv_mid = (op2.v(vdd) - op2.v(xdut.xpbias.vx_mid))/op2.v(ut)
let pd_mid = min(op2.v(vdd) - op2.v(xdut.vgp_mid) - (op2.v(vdd) - op2.v(xdut.xpbias.vx_mid)), op2.v(vdd) - op2.v(xdut.vcp_mid) - (op2.v(vdd) - op2.v(xdut.xpbias.vx_mid)))/op2.v(ut)
echo "point mid nmos V/UT $&nv_mid diodes $&nd_mid pmos V/UT $&pv_mid diodes $&pd_mid"

* hi range
let nv_hi = -1000
let nd_hi = -1000
let pv_hi = -1000
let pd_hi = -1000
let nv_hi = op3.v(xdut.vx_hi)/op3.v(ut)
let nd_hi = min(op3.v(xdut.vgn_hi) - op3.v(xdut.vx_hi), op3.v(xdut.vcn_hi) - op3.v(xdut.vx_hi))/op3.v(ut)
let pv_hi = (op3.v(vdd) - op3.v(xdut.xpbias.vx_hi))/op3.v(ut)
let pd_hi = min(op3.v(vdd) - op3.v(xdut.vgp_hi) - (op3.v(vdd) - op3.v(xdut.xpbias.vx_hi)), op3.v(vdd) - op3.v(xdut.vcp_hi) - (op3.v(vdd) - op3.v(xdut.xpbias.vx_hi)))/op3.v(ut)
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
