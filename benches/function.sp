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
* Time steps
* ------------------------------------------------------------------------------
* With steps of up to 0.5 us the start-up at ss_cold stopped on a timestep too
* small at 18.7 us (design note 46), and 0.2 us steps go through. A breakpoint
* every 0.2 us until 30 us holds the step to that through the supply ramp and
* the start-up; the dwells then take steps of up to 0.5 us (design note 49).
vpace pace 0 pwl(0.0u 0 0.2u 1 0.4u 0 0.6u 1 0.8u 0 1.0u 1 1.2u 0 1.4u 1 1.6u 0 1.8u 1
+                2.0u 0 2.2u 1 2.4u 0 2.6u 1 2.8u 0 3.0u 1 3.2u 0 3.4u 1 3.6u 0 3.8u 1
+                4.0u 0 4.2u 1 4.4u 0 4.6u 1 4.8u 0 5.0u 1 5.2u 0 5.4u 1 5.6u 0 5.8u 1
+                6.0u 0 6.2u 1 6.4u 0 6.6u 1 6.8u 0 7.0u 1 7.2u 0 7.4u 1 7.6u 0 7.8u 1
+                8.0u 0 8.2u 1 8.4u 0 8.6u 1 8.8u 0 9.0u 1 9.2u 0 9.4u 1 9.6u 0 9.8u 1
+                10.0u 0 10.2u 1 10.4u 0 10.6u 1 10.8u 0 11.0u 1 11.2u 0 11.4u 1 11.6u 0 11.8u 1
+                12.0u 0 12.2u 1 12.4u 0 12.6u 1 12.8u 0 13.0u 1 13.2u 0 13.4u 1 13.6u 0 13.8u 1
+                14.0u 0 14.2u 1 14.4u 0 14.6u 1 14.8u 0 15.0u 1 15.2u 0 15.4u 1 15.6u 0 15.8u 1
+                16.0u 0 16.2u 1 16.4u 0 16.6u 1 16.8u 0 17.0u 1 17.2u 0 17.4u 1 17.6u 0 17.8u 1
+                18.0u 0 18.2u 1 18.4u 0 18.6u 1 18.8u 0 19.0u 1 19.2u 0 19.4u 1 19.6u 0 19.8u 1
+                20.0u 0 20.2u 1 20.4u 0 20.6u 1 20.8u 0 21.0u 1 21.2u 0 21.4u 1 21.6u 0 21.8u 1
+                22.0u 0 22.2u 1 22.4u 0 22.6u 1 22.8u 0 23.0u 1 23.2u 0 23.4u 1 23.6u 0 23.8u 1
+                24.0u 0 24.2u 1 24.4u 0 24.6u 1 24.8u 0 25.0u 1 25.2u 0 25.4u 1 25.6u 0 25.8u 1
+                26.0u 0 26.2u 1 26.4u 0 26.6u 1 26.8u 0 27.0u 1 27.2u 0 27.4u 1 27.6u 0 27.8u 1
+                28.0u 0 28.2u 1 28.4u 0 28.6u 1 28.8u 0 29.0u 1 29.2u 0 29.4u 1 29.6u 0 29.8u 1
+                30.0u 0)
rpace pace 0 1meg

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
tran 0.2u 980u 0 0.5u
wrdata function.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vrep)
.endc
.end
