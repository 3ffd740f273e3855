Essmir sink booster alone, supply current on the 25 uA range
* ==============================================================================
* boost_cell.sp                 Booster supply current against its budget
* ==============================================================================

vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}

* 25 uA range bias: the PMOS generator unit fed with 2.5 times the master
* current of a replica converter resistor at this corner
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1
fbias pg 0 vrep -2.5
xunit pg pg vdd vdd sg13_lv_pmos w=16u l=1u ng=1

* inputs balanced at a typical middle node
vx    vx  0 0.13
vnh   nh  0 0.13
venb  enb 0 0
ccb   vcb 0 2p

xdut  vddb 0 pg enb vx nh vcb sink_boost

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
