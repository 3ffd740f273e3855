Essmir V-to-I start-up from the zero-current state at full supply
* ==============================================================================
* startup_held.sp               Start-up from a held-off converter
* ==============================================================================
.include benches/macro.inc

vdd   vdd  0 {vdd}
vrng0 rng0s 0 {vdd}
vrng1 rng1s 0 0
vmid  mid  0 {vdd/2}
.include benches/outputs_mid.inc

* Bench clamps hold the follower gate at VSS and the master gate at VDD for
* 5 us, so the converter settles in its zero-current state with the injector
* fighting the clamps, and only the injector can start it once released.
vhold hold 0 pwl(0 1 5u 1 5.001u 0)
shold1 xdut.xvtoi.vg 0   hold 0 clamp
shold2 xdut.xvtoi.pg vdd hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e13

* The run starts from every node at 0 V with no operating point. Held off,
* the bias lines carry only femtoampere leakage and the operating point is
* singular: ss_cold fell back on ngspice's transient operating point, and at
* ff_cold with the boosters even that failed. The held state does not need
* one, because the clamps hold the converter at zero current from t = 0 and
* the figure counts only from the release at 5 us.

.control
save v(xdut.xvtoi.vr)
* 50 ns steps: the time to 90% is within 0.012 us of that with 10 ns steps at
* every corner, in a third of the time (design note 49)
tran 50n 45u uic

* A failed measure keeps its old value, which then reads as 1e6 us.
let held = 1
meas tran held when v(xdut.xvtoi.vr)=0.18 rise=1 td=5u
let t90_held = 1e6*(held - 5u)
let vr_end = 1e3*v(xdut.xvtoi.vr)[length(time) - 1]
echo "t90_held_us = $&t90_held"
echo "vr_held_end_mv = $&vr_end"
.endc
.end
