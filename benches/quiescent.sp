Essmir supply current less output currents on the 2.5 uA range
* ==============================================================================
* quiescent.sp                  Idle supply current, code 01, outputs at mid-rail
* ==============================================================================
.include spice/essmir.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

vdd   vdd  0 pwl(0 0 10u {vdd})
vsrc  vsrc 0 0.2
rsrc  vsrc vref 10k
csrc  vref 0 1p

* code 01 follows the supply ramp
vrng0 rng0s 0 pwl(0 0 10u {vdd})
vrng1 rng1s 0 0
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k

* outputs at mid-rail
vmid  mid  0 pwl(0 0 10u {vdd/2})
vsnk0 snk0 mid 0
vsnk1 snk1 mid 0
vsnk2 snk2 mid 0
vsnk3 snk3 mid 0
vsrc0 src0 mid 0
vsrc1 src1 mid 0
vsrc2 src2 mid 0
vsrc3 src3 mid 0

xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3 essmir

.control
save i(vdd) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
tran 0.2u 150u 0 0.5u

* A failed measure keeps its old value, so each starts at a failing one.
let supply = 1
let out0 = 1
let out1 = 1
let out2 = 1
let out3 = 1
meas tran supply avg i(vdd)   from=100u to=150u
meas tran out0   avg i(vsrc0) from=100u to=150u
meas tran out1   avg i(vsrc1) from=100u to=150u
meas tran out2   avg i(vsrc2) from=100u to=150u
meas tran out3   avg i(vsrc3) from=100u to=150u
let iq = 1e6*(-supply - out0 - out1 - out2 - out3)
echo "iq_ua = $&iq"
.endc
.end
