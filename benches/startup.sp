Essmir V-to-I start-up from a 10 us supply ramp
* ==============================================================================
* startup.sp                    V-to-I start-up time and start-up branch
* ==============================================================================
.include spice/vtoi.spice

* supply ramp and reference
vdd   vdd  0 pwl(0 0 10u {vdd})
vsrc  vsrc 0 0.2
rsrc  vsrc vref 10k
csrc  vref 0 1p

* converter into the range scaler reference
xdut  vdd 0 vref imst vtoi
xwim  imst 0 cparasitic c=5f
xmnr  imst imst 0 0 sg13_lv_nmos w=16u l=4u ng=16

.control
* The start-up branch current is read from the kit devices themselves (pull-up
* diode and injector). A renamed device leaves no vector, and ngspice stops
* with an error, which voids the run.
save vsrc xdut.vr @n.xdut.xstage.xms0.nsg13_lv_pmos[ids] @n.xdut.xstage.xms3.nsg13_lv_nmos[ids]
save vdd @n.xmnr.nsg13_lv_nmos[ids]
tran 20n 40u 0 20n

* supply and the master current copy into the scaler reference
let imst = @n.xmnr.nsg13_lv_nmos[ids]
wrdata startup.txt v(vdd) imst

* first crossing of 0.9 VREF, interpolated
let vr    = v(xdut.vr)
let thr   = 0.9*v(vsrc)
let npts  = length(time)
let above = vr ge thr
let t1    = vecmin(time + (1 - above)*1)
let t0    = vecmax(time*(time lt t1))
let v0    = mean((time eq t0)*(vr - thr))*npts
let v1    = mean((time eq t1)*(vr - thr))*npts
if t1 >= 1
  let t90 = 1000
else
  if t1 > t0 and v1 > v0
    let t90 = 1e6*(t0 + (t1 - t0)*(0 - v0)/(v1 - v0))
  else
    let t90 = 1e6*t1
  end
end

* start-up branch at the end of the run
let pullup   = @n.xdut.xstage.xms0.nsg13_lv_pmos[ids]
let injector = @n.xdut.xstage.xms3.nsg13_lv_nmos[ids]
let branch   = 1e9*(abs(pullup[npts - 1]) + abs(injector[npts - 1]))
let vrend    = 1e3*vr[npts - 1]

echo "t90_us = $&t90"
echo "startup_branch_na = $&branch"
echo "vr_final_mv = $&vrend"
.endc
.end
