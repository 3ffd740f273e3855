* ==============================================================================
* macro.inc                     Whole macro with its reference and range pins
* ==============================================================================
* The including deck drives vdd, rng0s, rng1s and the output nodes.
.include spice/essmir.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* reference through its source impedance
vsrc  vsrc 0 0.2
rsrc  vsrc vref 10k
csrc  vref 0 1p

* range pins through their source resistance
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k

xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3 essmir
