Essmir output-to-output mismatch on the 2.5 uA range
* ==============================================================================
* mismatch.sp                   One mismatch sample, code 01, outputs at mid-rail
* ==============================================================================
.include benches/ramp_mid.inc

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
tran 0.2u 80u 0 0.5u

* A failed measure keeps its old value, so each starts at zero, and a zero
* output prints a failing 999.
let k0 = 0
let k1 = 0
let k2 = 0
let k3 = 0
let s0 = 0
let s1 = 0
let s2 = 0
let s3 = 0
meas tran k0 find i(vsnk0) at=80u
meas tran k1 find i(vsnk1) at=80u
meas tran k2 find i(vsnk2) at=80u
meas tran k3 find i(vsnk3) at=80u
meas tran s0 find i(vsrc0) at=80u
meas tran s1 find i(vsrc1) at=80u
meas tran s2 find i(vsrc2) at=80u
meas tran s3 find i(vsrc3) at=80u
let sink_pct   = 999
let source_pct = 999
if k0 ne 0 and k1 ne 0 and k2 ne 0 and k3 ne 0
  let sink_pct = 100*(k0 - k3)/((k0 + k1 + k2 + k3)/4)
end
if s0 ne 0 and s1 ne 0 and s2 ne 0 and s3 ne 0
  let source_pct = 100*(s0 - s3)/((s0 + s1 + s2 + s3)/4)
end
echo "sink_pct = $&sink_pct"
echo "source_pct = $&source_pct"
.endc
.end
