Essmir trim register at transistor level shifting a frame into the macro
* ==============================================================================
* trim_shift.sp                 Serial trim write reaching the outputs
* ==============================================================================
.include spice/essmir.spice
.include spice/essmir_core.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice
.include build/logic/trim_register.spice

* ------------------------------------------------------------------------------
* Supply, reference, range pins, reset and serial frame
* ------------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 10u {vdd})
vsrc  vsrc  0 0.2
rsrc  vsrc  vref 10k
csrc  vref  0 1p
vrng0 rng0s 0 pwl(0 0 10u {vdd})
vrng1 rng1s 0 0
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k

* reset held low through the supply ramp, released at 30 us
vrst  rstd  0 pwl(0 0 30u 0 30.01u {vdd})
rrst  rstd  rst 1k
.include benches/trim_shift.inc

xdut vdd 0 vref rng0 rng1 sck sdi csb rst sdo snk0 snk1 snk2 snk3 src0 src1 src2 src3 essmir
csdo  sdo 0 50f

* outputs at mid-rail
vmid  mid  0 pwl(0 0 10u {vdd/2})
.include benches/outputs_mid.inc

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) v(sdo)

tran 0.1u 180u 0 0.5u

* Each output's change in steps of 0.215% of its current at code 16, read
* before the frame and 80 us after CSB rises, against the step count of the
* frame: sink 0 from 16 to 31, source 0 from 16 to 0. A failed reading
* leaves 99 steps.
let miss = 0
let step = 0.00215
let before = 0
let after = 0
meas tran before find i(vsnk0) at=58u
meas tran after find i(vsnk0) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsnk0_steps = $&steps"
let off = abs(steps - (15))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsnk1) at=58u
meas tran after find i(vsnk1) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsnk1_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsnk2) at=58u
meas tran after find i(vsnk2) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsnk2_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsnk3) at=58u
meas tran after find i(vsnk3) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsnk3_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsrc0) at=58u
meas tran after find i(vsrc0) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsrc0_steps = $&steps"
let off = abs(steps - (-16))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsrc1) at=58u
meas tran after find i(vsrc1) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsrc1_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsrc2) at=58u
meas tran after find i(vsrc2) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsrc2_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
let before = 0
let after = 0
meas tran before find i(vsrc3) at=58u
meas tran after find i(vsrc3) at=180u
let steps = 99
if before ne 0
  let steps = (after - before)/before/step
end
echo "vsrc3_steps = $&steps"
let off = abs(steps - (0))
if off > miss
  let miss = off
end
echo "shift_miss_lsb = $&miss"
.endc
.end
