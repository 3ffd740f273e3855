Essmir Minch generator operating points on every range
* ==============================================================================
* bias_points.sp                Middle node and diode VDS of both generators
* ==============================================================================
.include benches/macro.inc

* Each code is reached by a transient from a supply ramp. Separate operating
* points failed at ss_cold for code 00, where the idle segments carry only
* femtoampere leakage, and fell back to a transient one in a wrong state.
vdd   vdd  0 pwl(0 0 10u {vdd})

* codes: 01 until 200 us, 00 until 700 us, then 10
vrng0 rng0s 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0)
vrng1 rng1s 0 pwl(0 0 700u 0 700.01u {vdd})

* outputs at mid-rail
vmid  mid  0 pwl(0 0 10u {vdd/2})
.include benches/outputs_mid.inc

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
* With a 1 us step limit the ff_cold run stopped on a timestep error in the
* decoder during the supply ramp.
tran 0.5u 800u 0 0.5u

* A failed let keeps its old value, so each figure starts at a failing one,
* and each is read in one expression so that a missing node fails it.

* mid range, read at the first point after 195u
let at_mid = length(time) - mean(time ge 195u)*length(time)
let nv_mid = -1000
let nd_mid = -1000
let pv_mid = -1000
let pd_mid = -1000
let nv_mid = v(xdut.vx_mid)[$&at_mid]/v(ut)[$&at_mid]
let nd_mid = min(v(xdut.vgn_mid)[$&at_mid] - v(xdut.vx_mid)[$&at_mid], v(xdut.vcn_mid)[$&at_mid] - v(xdut.vx_mid)[$&at_mid])/v(ut)[$&at_mid]
let pv_mid = (v(vdd)[$&at_mid] - v(xdut.vxp_mid)[$&at_mid])/v(ut)[$&at_mid]
let pd_mid = min(v(xdut.vxp_mid)[$&at_mid] - v(xdut.vgp_mid)[$&at_mid], v(xdut.vxp_mid)[$&at_mid] - v(xdut.vcp_mid)[$&at_mid])/v(ut)[$&at_mid]
echo "point mid nmos V/UT $&nv_mid diodes $&nd_mid pmos V/UT $&pv_mid diodes $&pd_mid"

* lo range, read at the first point after 695u
let at_lo = length(time) - mean(time ge 695u)*length(time)
let nv_lo = -1000
let nd_lo = -1000
let pv_lo = -1000
let pd_lo = -1000
let nv_lo = v(xdut.vx_lo)[$&at_lo]/v(ut)[$&at_lo]
let nd_lo = min(v(xdut.vgn_lo)[$&at_lo] - v(xdut.vx_lo)[$&at_lo], v(xdut.vcn_lo)[$&at_lo] - v(xdut.vx_lo)[$&at_lo])/v(ut)[$&at_lo]
let pv_lo = (v(vdd)[$&at_lo] - v(xdut.vxp_lo)[$&at_lo])/v(ut)[$&at_lo]
let pd_lo = min(v(xdut.vxp_lo)[$&at_lo] - v(xdut.vgp_lo)[$&at_lo], v(xdut.vxp_lo)[$&at_lo] - v(xdut.vcp_lo)[$&at_lo])/v(ut)[$&at_lo]
echo "point lo nmos V/UT $&nv_lo diodes $&nd_lo pmos V/UT $&pv_lo diodes $&pd_lo"

* hi range, read at the first point after 795u
let at_hi = length(time) - mean(time ge 795u)*length(time)
let nv_hi = -1000
let nd_hi = -1000
let pv_hi = -1000
let pd_hi = -1000
let nv_hi = v(xdut.vx_hi)[$&at_hi]/v(ut)[$&at_hi]
let nd_hi = min(v(xdut.vgn_hi)[$&at_hi] - v(xdut.vx_hi)[$&at_hi], v(xdut.vcn_hi)[$&at_hi] - v(xdut.vx_hi)[$&at_hi])/v(ut)[$&at_hi]
let pv_hi = (v(vdd)[$&at_hi] - v(xdut.vxp_hi)[$&at_hi])/v(ut)[$&at_hi]
let pd_hi = min(v(xdut.vxp_hi)[$&at_hi] - v(xdut.vgp_hi)[$&at_hi], v(xdut.vxp_hi)[$&at_hi] - v(xdut.vcp_hi)[$&at_hi])/v(ut)[$&at_hi]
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
