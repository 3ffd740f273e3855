Essmir whole macro, four range codes with outputs at mid-rail and near the rail
* ==============================================================================
* function.sp                   Whole-macro transient over the four codes
* ==============================================================================
.include benches/macro.inc

* ------------------------------------------------------------------------------
* Supply and range pins
* ------------------------------------------------------------------------------
.param near = 0.3
vdd   vdd  0 pwl(0 0 10u {vdd})

* codes: 01 until 180 us, 10 until 340 us, 00 until 870 us, then 11
vrng0 rng0s 0 pwl(0 0 10u {vdd} 180u {vdd} 180.01u 0 870u 0 870.01u {vdd})
vrng1 rng1s 0 pwl(0 0 180u 0 180.01u {vdd} 340u {vdd} 340.01u 0 870u 0 870.01u {vdd})

* replica of the converter resistor gives VREF/R at this corner
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1

* ------------------------------------------------------------------------------
* Outputs, held at mid-rail and stepped 0.3 V from their rail after each dwell
* ------------------------------------------------------------------------------
.param m = {vdd/2}
.param sl = {near}
.param sh = {vdd - near}
vsnkh snkh 0 pwl(0 0 10u {m} 150u {m} 151u {sl} 175u {sl} 176u {m}
+                310u {m} 311u {sl} 335u {sl} 336u {m} 840u {m} 841u {sl} 865u {sl} 866u {m}
+                950u {m} 951u {sl})
vsrch srch 0 pwl(0 0 10u {m} 150u {m} 151u {sh} 175u {sh} 176u {m}
+                310u {m} 311u {sh} 335u {sh} 336u {m} 840u {m} 841u {sh} 865u {sh} 866u {m}
+                950u {m} 951u {sh})
vsnk0 snk0 snkh 0
vsnk1 snk1 snkh 0
vsnk2 snk2 snkh 0
vsnk3 snk3 snkh 0
vsrc0 src0 srch 0
vsrc1 src1 srch 0
vsrc2 src2 srch 0
vsrc3 src3 srch 0

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vrep)
* 0.2 us steps: with 0.5 us the start-up at ss_cold stopped on a timestep too
* small at 18.7 us (design note 46)
tran 0.2u 980u 0 0.2u
wrdata function.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vrep)
.endc
.end
