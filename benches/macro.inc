* ==============================================================================
* macro.inc                     Whole macro with its reference and range pins
* ==============================================================================
* The including deck drives vdd, rng0s, rng1s and the output nodes. The trim
* inputs are held at static codes, 16 unless the deck alters trim0 to trim7.
.include spice/essmir_core.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* reference through its source impedance
vsrc  vsrc 0 0.2
rsrc  vsrc vref 10k
csrc  vref 0 1p

* range pins through their source resistance
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k

* trim inputs through their source resistance
.include benches/trim_static.inc

xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3
+ tsnk0 tsnk1 tsnk2 tsnk3 tsnk4 tsnk5 tsnk6 tsnk7 tsnk8 tsnk9 tsnk10 tsnk11 tsnk12 tsnk13 tsnk14 tsnk15 tsnk16 tsnk17 tsnk18 tsnk19
+ tsrcb0 tsrcb1 tsrcb2 tsrcb3 tsrcb4 tsrcb5 tsrcb6 tsrcb7 tsrcb8 tsrcb9 tsrcb10 tsrcb11 tsrcb12 tsrcb13 tsrcb14 tsrcb15 tsrcb16 tsrcb17 tsrcb18 tsrcb19 essmir_core
