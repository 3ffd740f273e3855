Essmir fine trim, the bit codes on every range with the outputs at mid-rail
* ==============================================================================
* trim_dac.sp                   Trim bit weights of every output, three ranges
* ==============================================================================
.include spice/essmir_core.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* ------------------------------------------------------------------------------
* Supply, reference, range pins and trim code
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vmid  mid   0 {vdd/2}
vsrc  vsrc  0 0.2
rsrc  vsrc  vref 10k
csrc  vref  0 1p
vrng0 rng0s 0 0
vrng1 rng1s 0 0
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k
* Code 0 for two dwells, then each single bit, 16 and 31 for one dwell each,
* each code ramped over 2 us (a 0.5 us ramp stopped ss_cold on a timestep).
* Code 0 is the operating point, so no step of sixteen codes comes before the
* first reading, and the code-16 reading follows the step from 8. At ss_cold
* the 2.5 uA range's operating point is the zero-current state, and the
* converter starts up within the first dwell and settles in the second
* (design note 49). The sources ramp 1 us after the sinks: with all eight
* outputs switching at once the 0.25 uA transient stopped on a timestep too
* small at a code ramp in most runs at ss_cold (design note 46). The figures
* take every other code from the bit weights. The 0.25 uA sinks settle
* within 0.02% of their level 30 us after a step of 16 codes at ss_cold,
* with their trim line held by its follower, so that range dwells 60 us. At
* ss_hot, read 20 us after each step, the 2.5 uA sinks gave a DNL of 0.66 LSB, and 0.06 LSB read at
* 60 us; the 25 uA sources gave 0.64 LSB at 10 us and 0.03 LSB at 20 us
* (design note 48). The 2.5 uA range dwells 60 us and the 25 uA range 30 us.
.param dwell = 60u
vcode_sinks code_sinks 0 pwl(0 0 {2*dwell + 0.0u} 0 {2*dwell + 2.0u} 1 {3*dwell + 0.0u} 1 {3*dwell + 2.0u} 2 {4*dwell + 0.0u} 2 {4*dwell + 2.0u} 4 {5*dwell + 0.0u} 4 {5*dwell + 2.0u} 8 {6*dwell + 0.0u} 8 {6*dwell + 2.0u} 16 {7*dwell + 0.0u} 16 {7*dwell + 2.0u} 31 {8*dwell} 31)
vcode_sources code_sources 0 pwl(0 0 {2*dwell + 1.0u} 0 {2*dwell + 3.0u} 1 {3*dwell + 1.0u} 1 {3*dwell + 3.0u} 2 {4*dwell + 1.0u} 2 {4*dwell + 3.0u} 4 {5*dwell + 1.0u} 4 {5*dwell + 3.0u} 8 {6*dwell + 1.0u} 8 {6*dwell + 3.0u} 16 {7*dwell + 1.0u} 16 {7*dwell + 3.0u} 31 {8*dwell} 31)
ecode0 code0 0 code_sinks 0 1
ecode1 code1 0 code_sinks 0 1
ecode2 code2 0 code_sinks 0 1
ecode3 code3 0 code_sinks 0 1
ecode4 code4 0 code_sources 0 1
ecode5 code5 0 code_sources 0 1
ecode6 code6 0 code_sources 0 1
ecode7 code7 0 code_sources 0 1
.include benches/trim_swept.inc

xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3
+ tsnk0 tsnk1 tsnk2 tsnk3 tsnk4 tsnk5 tsnk6 tsnk7 tsnk8 tsnk9 tsnk10 tsnk11 tsnk12 tsnk13 tsnk14 tsnk15 tsnk16 tsnk17 tsnk18 tsnk19
+ tsrcb0 tsrcb1 tsrcb2 tsrcb3 tsrcb4 tsrcb5 tsrcb6 tsrcb7 tsrcb8 tsrcb9 tsrcb10 tsrcb11 tsrcb12 tsrcb13 tsrcb14 tsrcb15 tsrcb16 tsrcb17 tsrcb18 tsrcb19 essmir_core
.include benches/outputs_mid.inc

* untrimmed and fixed bottoms of every segment
.include benches/trim_refs.inc

.control
let supply = @vdd[dc]
set supply = "$&supply"

* One transient for each range from its own operating point; the control
* language compares numbers only, so the ranges go by index. Each code step
* flips the trim switches, whose nodes swing rail to rail in nanoseconds, and
* the step control then rejects about one point in three (design note 48).
* A truncation error tolerance of 30 takes about 40% fewer points and moves a
* reading by at most 4 ppm, 0.2% of a step (design note 48); it is set after
* each reset, which drops an option set before it.
foreach index 0 1 2
  if $index = 0
    alterparam dwell = 60u
    reset
    option trtol=30
    alter vrng0 dc = 0
    alter vrng1 dc = 0
    tran 1u 480u 0 2u
    wrdata trim_lo.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(efullnl0) i(efullnl1) i(efullnl2) i(efullnl3) i(efullpl0) i(efullpl1) i(efullpl2) i(efullpl3) i(efixednl0) i(efixednl1) i(efixednl2) i(efixednl3) i(efixedpl0) i(efixedpl1) i(efixedpl2) i(efixedpl3)
  end
  if $index = 1
    alterparam dwell = 60u
    reset
    option trtol=30
    alter vrng0 dc = $supply
    alter vrng1 dc = 0
    tran 0.5u 480u 0 1u
    wrdata trim_mid.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(efullnm0) i(efullnm1) i(efullnm2) i(efullnm3) i(efullpm0) i(efullpm1) i(efullpm2) i(efullpm3) i(efixednm0) i(efixednm1) i(efixednm2) i(efixednm3) i(efixedpm0) i(efixedpm1) i(efixedpm2) i(efixedpm3)
  end
  if $index = 2
    alterparam dwell = 30u
    reset
    option trtol=30
    alter vrng0 dc = 0
    alter vrng1 dc = $supply
    tran 0.2u 240u 0 0.5u
    wrdata trim_hi.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(efullnh0) i(efullnh1) i(efullnh2) i(efullnh3) i(efullph0) i(efullph1) i(efullph2) i(efullph3) i(efixednh0) i(efixednh1) i(efixednh2) i(efixednh3) i(efixedph0) i(efixedph1) i(efixedph2) i(efixedph3)
  end
end
.endc
.end
