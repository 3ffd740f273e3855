Essmir sink booster alone, supply current on the 25 uA range
* ==============================================================================
* boost_cell.sp                 Booster supply current against its budget
* ==============================================================================

vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}

* bias line as the scaler makes it: the diode of two 2u/4u units fed with an
* eighth of the master current of a replica converter resistor at this corner
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1
fbias vbb 0 vrep -0.125
xline vbb vbb vdd vdd sg13_lv_pmos w=4u l=4u ng=2

* 25 uA range selected, its inputs balanced at a typical middle node, the idle
* middle nodes lifted and the idle generator nodes clamped
ven   en  0 {vdd}
venb  enb 0 0
vx    vx  0 0.13
vnh   nh  0 0.13
ccl   vcl 0 0.1p
ccm   vcm 0 0.5p
cch   vch 0 0.5p

xdut  vddb 0 vbb enb vdd enb enb en vdd vdd enb 0 0 vx vdd vdd nh vcl vcm vch sink_boost

.control
op

* A failed let keeps its old value, so each figure starts at a failing one.
let unit = -1
let on   = 1e6
let unit = 1e6*abs(i(vrep))
let on   = 1e6*abs(i(vddb))
echo "unit_ua = $&unit"
echo "boost_ua = $&on"
.endc
.end
