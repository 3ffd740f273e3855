====================
Essmir design notes
====================

Each note records a design failure met while building the first cut, its
cause and its fix. Figures are from schematic simulations at the corner named.

1. Sink output resistance
=========================

The plain NMOS cascode on the 25 uA range gave 1.07 Mohm at tt against the
5 Mohm row, and its slope alone used the 1% compliance band (375 mV at tt). The
kit's sg13_lv NMOS has an intrinsic gain of only 27 to 54 at 0.4 V for L = 1 to
8 um, and 73 to 120 at L = 20 um, against 150 to 500 for the PMOS. The fix so
far is m = 6 (IF/IR = 25) and a 10 um cascode, which gives 1.93 Mohm at tt and
243 mV of compliance. A gain-boosted cascode on the 25 uA segment is needed for
the row, which stays open.

2. One device cannot span three decades at 125 C
================================================

At ff_hot an NMOS with VGS = 0 leaks 30 to 50 nA per square, and its threshold
falls near 0.12 V. A bottom device sized for 41.9 uA would leak more than the
0.42 uA of the lowest range, and the generator's M1 collapses at IC 0.03. Each
range now has its own generator and output segment at the same inversion level,
with the idle segments held off.

3. Scaler mirror error
======================

The first scaler used plain mirrors, and the outputs read 27% high at tt. The
NMOS legs ran at 0.35 V more VDS than the reference diode, and the low Early
voltage of the NMOS (about 2.5 V at L = 4 um) turned that into the error. Every
leg now has a cascode whose gate is the top of a stacked reference diode, so the
leg bottoms see the reference VDS. The outputs are within 1% of nominal at tt
with an ideal master current.

4. NMOS series stack reads low
==============================

Ten 1u/4u NMOS units in series, meant for one tenth of a unit current, carried
14.6 nA instead of 15.6 nA at tt, because the reference diode sees more DIBL
than the nearly triode units of the stack. A single 40 um device carried 33 nA
because of the threshold's dependence on length. The PMOS stacks are accurate
to 0.5%. The 0.25 uA NMOS feeds now mirror an NMOS reference of their own, fed
by a PMOS stack.

5. Stacked PMOS reference ran out of headroom
=============================================

With two stacked PMOS diodes in the scaler's PMOS reference, the NMOS copy
feeding it had only 0.13 V at ss_cold and 1.08 V, and the sinks read 11% low.
The PMOS reference is now a wide-swing cascode whose cascode gate comes from a
separate narrow diode.

6. Low-range reference collapsed at ff_hot
==========================================

The 0.25 uA NMOS reference at one tenth of the unit density sat at 56 mV at
ff_hot. Its diode-connected cascode had only 1 UT of VDS, so the legs saw
36 mV more VDS than the reference and the 0.25 uA sources read 17% high. The
reference units are now 0.5u/20u at IC about 1, with cascodes at IC about 2,
and the error at ff_hot is -3.4%.

7. Drain leakage of idle segments at 125 C
==========================================

With the idle segments' channels off, the 0.25 uA sources still carried about
14 nA more at ff_hot, which changed with the pin voltage. The PSP model gives
21 nA of drain junction leakage for the 144 um wide PMOS cascode of the 25 uA
segment at 125 C. The source cascodes of the 25 uA and 2.5 uA segments are now
0.5 um and 1 um long at the same W/L, which cut the off current at ff_hot from
13.9 nA to 3.8 nA and the 0.25 uA source compliance from 462.5 mV to 225 mV.
The 25 uA source compliance rose from 277.5 mV to 295 mV at ff_hot.

8. Long switches leak more
==========================

The NMOS clamps of the 0.25 uA generator were drawn long (0.15/10) to keep
their leakage below the 26 nA feed at ff_hot. The kit's NMOS leaks more when
longer at 125 C, because of the reverse short-channel effect of its halo
implants (13.9 nA for 0.15/1 against 0.84 nA for 0.3/0.13). Every NMOS clamp
and switch on a nanoampere node is now 0.3/0.13, and the 0.25 uA outputs at
ff_hot moved from 4% low to 2% high.

9. Knee of the 0.25 uA source
=============================

The 0.25 uA source segment at IC 2 read 285 mV of compliance at ff_hot. Its
units are now 2.5 times wider (2u/5u), which gives 232.5 mV. Four times wider
gave 225 mV but left M1 of the PMOS generator at 3.6 UT of VSD, below the 4 UT
budget, so 2.5 times was kept.

10. V-to-I converter
====================

The first nulling resistor (19.6 kohm, about 1/gm of the second stage at tt)
gave 46 deg at ff_hot. The second stage's gm barely moves across corners, while
bcs rhigh at 125 C drops to 0.6 times, so the zero moved into the right
half-plane. 45 kohm with 0.49 pF gives 68.6 to 114 deg. The rhigh drawn at
0.5u by 27u read 87.7 kohm because the model takes the width bias off twice,
so it is drawn 24.6 um long for 80 kohm. With a 10 us supply ramp the
converter starts without help from the injector, so the start-up row does not
exercise it. The startup_held bench now clamps the follower gate low and the
master gate high for 5 us and then releases them. VR reaches 90% within 0.14 us
at every corner. With the injector removed (run outside CI) the converter never
starts at ss_cold, and at the other corners leakage starts it in 0.2 to 24 us.

11. Range decoder flow
======================

At 20% utilisation the core was 18 um wide and the kit's power grid stopped
with PDN-0185, so the die is fixed at 100 by 100 um. The slack script first
printed 0.0000 because the path slack came back in seconds.

12. Boosted sink cascode on the 25 uA range
===========================================

The plain 240u/10u cascode of the 25 uA sink gave 1.20 Mohm and 322.5 mV of
compliance at ff_hot, because its gm ro is only about 55 there and the bottom
device at IF/IR = 25 has about 23 kohm of drain resistance. The cascode was
sized first. It is now 76.8u/3.2u in 16 fingers, the same W/L at a tenth of the
area, and a scratch run of the single device at 41.9 uA and mid-rail gave
gm ro = 36.8 at ff_hot and 40.6 at tt (5.3 at ff_hot with the pin at 0.3 V,
where the cascode nears triode). The estimate of 17 for this length was
pessimistic.

Each sink then got a booster of its own (sink_boost) that holds the middle node
at VX_HI by driving the cascode gate. VX_HI is only 0.09 to 0.16 V, so the
input pair is PMOS. A stage with a plain NMOS mirror load would top out near
VX_HI plus the VSG of its pair, about 0.6 V by estimate, while the cascode gate
must reach 0.89 V at ff_hot with the pin at 0.15 V. The booster is therefore a
folded cascode with a PMOS mirror output, which swings to 1.074 V at ss_cold
and 1.08 V against the 0.42 V needed in regulation. The tail and both bias legs
mirror VGP_HI, so the booster draws nothing outside the 25 uA range, where a
clamp holds the cascode gate at VSS. The gain of the booster is 46.7 dB at
ff_hot and up to 51.7 dB at ss_cold, so (1 + A) gm ro is about 8000 at ff_hot
against the 330 needed. The cascode gate is a large enough load that no
compensation capacitor is needed. Two more clamps tie the folding nodes to VSS
when the booster is off, because the operating point of the bias_points bench
at ss_cold failed on those floating nodes and ended in a wrong state.

With the bank extracted, the boost bench gives a phase margin of 69.4 deg at
ff_cold, the worst corner, and 74.0 deg at ff_hot. The compliance_25u bench
gives 172.5 mV and 93 Mohm at ff_hot, and 90 to 150 mV and 232 to 540 Mohm at
the other corners. The knee is now V plus the triode drop of the cascode
rather than its slope. At ff_hot the 25 uA sink loses 0.02% at 0.3 V in the
function bench, down from 1.33%. A 40-seed Monte Carlo of the macro at tt with
the kit's mismatch library gave a booster offset sigma of 1.06 mV and a mean of
0.69 mV.
