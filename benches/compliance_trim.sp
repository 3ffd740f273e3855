Essmir output compliance at the end trim codes on the 25 uA and 0.25 uA ranges
* ==============================================================================
* compliance_trim.sp            Output sweeps at trim codes 0 and 31
* ==============================================================================
.include spice/essmir_core.spice
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* ------------------------------------------------------------------------------
* Supply, reference, range pins and trim code
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vsrc  vsrc  0 0.2
rsrc  vsrc  vref 10k
csrc  vref  0 1p
vrng0 rng0s 0 0
vrng1 rng1s 0 0
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k
vcode code  0 0
ecode0 code0 0 code 0 1
ecode1 code1 0 code 0 1
ecode2 code2 0 code 0 1
ecode3 code3 0 code 0 1
ecode4 code4 0 code 0 1
ecode5 code5 0 code 0 1
ecode6 code6 0 code 0 1
ecode7 code7 0 code 0 1
.include benches/trim_swept.inc

xdut vdd 0 vref rng0 rng1 snk0 snk1 snk2 snk3 src0 src1 src2 src3
+ tsnk0 tsnk1 tsnk2 tsnk3 tsnk4 tsnk5 tsnk6 tsnk7 tsnk8 tsnk9 tsnk10 tsnk11 tsnk12 tsnk13 tsnk14 tsnk15 tsnk16 tsnk17 tsnk18 tsnk19
+ tsrcb0 tsrcb1 tsrcb2 tsrcb3 tsrcb4 tsrcb5 tsrcb6 tsrcb7 tsrcb8 tsrcb9 tsrcb10 tsrcb11 tsrcb12 tsrcb13 tsrcb14 tsrcb15 tsrcb16 tsrcb17 tsrcb18 tsrcb19 essmir_core

* every output at the same distance from its own rail
vdist dist 0 {vdd/2}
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
let supply = @vdd[dc]
set supply = "$&supply"

* codes 0 and 31 on the 0.25 uA range (index 0) and the 25 uA range (index 1)
foreach index 0 1
  if $index = 0
    alter vrng0 dc = 0
    alter vrng1 dc = 0
    foreach code 0 31
      alter vcode dc = $code
      dc vdist 0.02 0.8 2.5m
      wrdata compliance_lo_{$code}.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) v(vdd)
    end
  end
  if $index = 1
    alter vrng0 dc = 0
    alter vrng1 dc = $supply
    foreach code 0 31
      alter vcode dc = $code
      dc vdist 0.02 0.8 2.5m
      wrdata compliance_hi_{$code}.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) v(vdd)
    end
  end
end
.endc
.end
