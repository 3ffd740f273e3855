Essmir output-to-output mismatch on the 2.5 uA range
* ==============================================================================
* mismatch.sp                   One mismatch sample, code 01, outputs at mid-rail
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
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
tran 0.2u 80u 0 0.5u

* A failed measure keeps its old value, so each starts at zero and the
* ratio below then fails.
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
let sink_pct   = 100*(k0 - k3)/((k0 + k1 + k2 + k3)/4)
let source_pct = 100*(s0 - s3)/((s0 + s1 + s2 + s3)/4)
echo "sink_pct = $&sink_pct"
echo "source_pct = $&source_pct"
.endc
.end
