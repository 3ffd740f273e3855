* ==============================================================================
* compliance.inc                Output sweep shared by the compliance decks
* ==============================================================================
.include benches/macro.inc

* supply and reference
vdd   vdd  0 {vdd}

* static range code through the pin resistance
vrng0 rng0s 0 {code0*vdd}
vrng1 rng1s 0 {code1*vdd}

* every output at the same distance from its own rail, ramped from 0.8 V to
* 0.02 V over 2 ms
vdist dist 0 pwl(0 0.8 2m 0.02)
esnk  snkh 0 dist 0 1
esrc  srch vdd dist 0 -1
vsnk0 snk0 snkh 0
vsnk1 snk1 snkh 0
vsnk2 snk2 snkh 0
vsnk3 snk3 snkh 0
vsrc0 src0 srch 0
vsrc1 src1 srch 0
vsrc2 src2 srch 0
vsrc3 src3 srch 0

.control
* A slow ramp, not a DC sweep: with the trim cells of both banks, each point
* of a sweep at ss_cold fell back to a transient operating point of minutes.
* The pin capacitance takes about 40 pA at 0.39 V/ms, the same at every
* distance, and the booster follows the ramp within its loop bandwidth.
tran 2u 2m 0 2u
setscale v(dist)
wrdata compliance.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) v(vdd)
.endc
