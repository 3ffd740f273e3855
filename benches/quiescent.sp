Essmir supply current less output currents on the 2.5 uA range
* ==============================================================================
* quiescent.sp                  Idle supply current, code 01, outputs at mid-rail
* ==============================================================================
.include benches/ramp_mid.inc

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
