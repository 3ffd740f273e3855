====================
Essmir design notes
====================

Each note records a design failure, its cause and its fix. Each figure names
the corner and says whether the blocks were simulated from schematics or from
extracted layouts. Figures of trial sizes come from signoff sim runs on
uncommitted edits and are marked as trials.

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

With the bank extracted and the booster on its schematic, the boost bench gave
a phase margin of 69.4 deg at ff_cold, the worst corner, and the
compliance_25u bench 172.5 mV and 93 Mohm at ff_hot. The knee is now V plus
the triode drop of the cascode rather than its slope, and at ff_hot the 25 uA
sink loses 0.02% at 0.3 V in the function bench, down from 1.33%. A 40-seed
Monte Carlo of the macro at tt (a deck outside CI with the kit's mismatch
library) gave a booster offset sigma of 1.06 mV.

Once the booster was drawn and extracted, the phase margin at ss_cold fell to
56.7 deg, 1.7 deg above the row. The wiring of the long drawn cell loads the
gate of the 1u/10u output mirror, whose pole then sat near twice the loop's
unity gain. The mirror is now 2u/2u, which gives 66.6 deg at ss_cold and 71 to
76 deg at the other corners (extracted). The same Monte Carlo with the booster
extracted gives an offset sigma of 1.52 mV, inside the 2 mV budget. The
compliance_25u bench then gives 172.5 mV and 88 Mohm at ff_hot (extracted).

13. The 0.25 uA sink segment
============================

The 0.25 uA sink read 315 mV of compliance at ff_hot and 272.5 mV at ss_hot
(schematic) against 250 mV. A probe at ff_hot showed where the 1% goes. The
middle node sits at V = 0.155 V (4.5 UT) and moves 6 mV as the pin goes from
0.65 V to 0.3 V (cascode gain 57). The bottom device at IC 2 then loses 0.85%,
because at that drain voltage its drain resistance is 1.65 Mohm, about a
quarter of the ideal UT/IR. Below 0.3 V the idle 25 uA cascode adds a leak
that grows as exp(-Vpin/(n UT)), 4 nA at a 0.25 V pin for the 240u/10u first
cut.

The trials below were run at ff_hot, ss_hot and tt on the schematic with the
25 uA cascode shrunk to 12.8u/3.2u to remove that leak.

================================================ ========= ========= =========
Trial                                            ff_hot    ss_hot    tt
================================================ ========= ========= =========
First cut, with the 240u/10u 25 uA cascode       315 mV    272.5 mV
Cascode 16u/16u (IC 0.5)                         287.5 mV  247.5 mV  200 mV
Bottom and generator at IC 0.75, cascode 16u/16u 350 mV    250 mV    202.5 mV
Bottom L = 20 um at the same W/L                 287.5 mV  247.5 mV  200 mV
m = 3 (IF/IR = 13)                               355 mV    280 mV    307.5 mV
m = 8 (IF/IR = 33)                               277.5 mV  240 mV    187.5 mV
m = 12 (IF/IR = 49)                              270 mV    232.5 mV
m = 16 (IF/IR = 65)                              267.5 mV  230 mV
================================================ ========= ========= =========

The lower inversion level that the plan asked for made the knee worse,
because the generator's M1 then has only 0.72 UT of drain voltage (note 15)
and V falls to 3.28 UT, which lowers the bottom device's drain resistance. The
segment now has the 16u/16u cascode and m = 8. m = 12 made the drawn
generator wider than its area row, and gave only 7.5 mV more.
A 19.2u/3.2u 25 uA cascode, a quarter of the drawn one, cuts the idle leak and
took the function bench at ff_hot from 1.078% to 1.033% (extracted), but the
smaller gate capacitance moved the booster's dominant pole up and left
39.5 deg of phase margin at ss_cold, so it was not kept.

14. The 2.5 uA sink segment
===========================

Once the 25 uA sinks were boosted, the function bench at ff_hot read 2.06%
from the 2.5 uA sink, not the 25 uA one (bank extracted, booster schematic).
Its 24u/20u cascode ran at IC 4, and a trial compliance sweep of that range
gave 345 mV at ff_hot with 11.7 Mohm of output resistance. A probe showed the
same split as in note 13: the middle node moves 6.5 mV over the sweep and the
bottom device has 0.16 Mohm of drain resistance, a quarter of the ideal. The
cascode is now 96u/20u (IC 1) and the generator uses m = 8. The units are
6.4u/10u instead of 8u/13u so that the drawn generator keeps its area row,
which leaves 256 um2 per sink bottom and raises the sink mismatch sigma from
0.45% to 0.67% (40 samples, schematic, tt). The trial sweep gives 295 mV at
ff_hot, 252.5 mV at ss_hot and 195 mV at tt, and the function bench reads
1.04% for this output at ff_hot (extracted). Trials with m = 16 reached 0.93%
but made the generator 17,980 um2 against its 16,000 um2 row. A denser M3 that
lifts the middle node by 0.5 UT gave 0.95% but moved the output 6% from VREF/R.

15. Drain voltage of the generator's M1
=======================================

M1 of the NMOS generator has 1.07 UT of drain voltage at ff_hot on the 2.5 uA
segment and 0.72 to 1.39 UT on the 0.25 uA one, against the project's 4 UT.
M1 is diode connected, so its drain voltage is VG - V. With M1 at IC2/24, this
is about VT0 + (n - 1)V + n UT ln(IC2/24), and with VT0 near 0.12 V at ff_hot
it stays near 1 UT. A lower inversion level lowers it further. Three sizes
were tried: the first cut (1.07 UT), the 0.25 uA segment at IC 0.75
(0.72 UT), and 5 um units where the threshold peaks (0.135 V against 0.118 V
at 20 um), which gave 1.15 and 1.69 UT. A level shift between M1's drain and
the gate line was analysed and not built. A resistor carrying a current Ik
from a matched sink needs Ik R of about 0.15 V, and with Ik equal to Ib/n the
gate line's 17 pF on the 2.5 uA range puts a pole below the loop's unity gain
unless Ik is many times Ib/n, which moves the output by the mismatch of Ik
over I2. A source follower shifts by its own threshold, which is largest at
ss_cold where no shift is needed and leaves too little headroom for the
scaler's feed at 1.08 V. The middle node V stays at 3.2 UT or more at every
corner, so the ratio of the bottom devices holds. The row stays open as out of
reach after three recorded attempts.

16. Start-up injector bound
===========================

With VREF held at 0 V the 0.15/4 injector drew 1.15 uA at ss_cold, 2.62 uA at
tt and 5.97 uA at ff_cold, and every output carried most of its nominal
current. The injector is now 0.15/160. The startup_bound bench holds VREF at
0 V after a 10 us supply ramp and reads its drain current, 1.96 nA at ss_cold,
69 nA at tt and 141 nA at ff_cold (schematic), with the follower's own leakage
beside it (351 nA at ff_hot). The converter still starts from the ramp within
10.4 us and from the held zero-current state within 2.3 us at ss_cold.

17. Operating point of the held start-up bench
==============================================

At ss_cold the held start-up bench found no operating point. Dynamic and true
gmin stepping and source stepping failed, and ngspice fell back to a transient
operating point. With the converter held off, the bias lines carry only
femtoampere leakage at -40 C, so the matrix is nearly singular. The bench now
sets rshunt = 1e12, which adds at most 1.3 pA to any node, and the first gmin
stepping converged at every corner with the schematic cells. With the drawn
cells extracted the ss_cold run fell back on ngspice's transient operating
point again, and once the boosters were in, the ff_cold run failed even
that. The held state does not need an operating point, because the bench
clamps hold the follower gate at VSS and the master gate at VDD from t = 0,
so the converter carries no current whatever the starting point, and t90 is
counted only from the release at 5 us. The bench now starts from every node
at 0 V (uic) without rshunt.

18. Off-state leakage on the source pins
========================================

With code 11 every source pin still carries 3.80 nA at ff_hot at mid-rail
(schematic), against 2.5 nA. It is drain junction leakage of the three PMOS
cascodes on each pin, 50.4 um of drain in all, and it halves with the pin at
0.3 V from VDD. Three attempts are recorded below, all at ff_hot.

========================================================= ========= ===========================
Attempt                                                   Off       Cost
========================================================= ========= ===========================
First cut, long cascodes                                  13.9 nA
Cascodes shortened to 0.5, 1 and 2.5 um                   3.80 nA
2.5 uA cascodes 3.6u/0.5u                                  3.55 nA   2.5 uA source 1.20% at ff_cold
Also 0.25 uA cascodes 2u/0.7u and 25 uA cascode ng = 8    3.20 nA   0.25 uA source 252.5 mV
25 uA cascode 48u/0.5u for source compliance margin       4.48 nA   (280 mV instead of 295 mV)
========================================================= ========= ===========================

The 25 uA cascode's 36 um of drain is set by its knee, so the source
compliance at 25 uA and the off-state current trade against each other. A
series switch at the pin would add a junction of the same width. The row stays
open as out of reach with 3.80 nA at ff_hot, and the 25 uA source keeps
295 mV of compliance at ff_hot, exactly 5 mV inside its row.


19. Extraction of the drawn core
================================

The generator, the bank and the boosters are simulated from Magic's
capacitance-only extraction. The table below compares the sink figures of the
same commit with those three cells extracted and on their schematics.

=================================== ========= ========= ========= =========
Figure                              Corner    Schematic Extracted Shift
=================================== ========= ========= ========= =========
function (worst output at 0.3 V)    tt        0.530%    0.574%    +0.044
function                            ff_hot    1.041%    1.078%    +0.037
function                            ss_hot    0.690%    0.759%    +0.069
sink_compliance_25u                 ff_hot    172.5 mV  172.5 mV  0
sink_rout                           ff_hot    83.0 Mohm 88.1 Mohm +6%
sink_compliance_250n                ff_hot    295 mV    292.5 mV  -2.5 mV
sink_compliance_250n                ss_hot    250 mV    250 mV    0
=================================== ========= ========= ========= =========

The extracted sink pins carry 0.7 to 1.2 pF of wiring, because every Metal3
track of a net runs the full width of its rows, and each one-finger unit has
its own drain, so the drain area on a pin is larger than the schematic's
shared fingers. Neither moves a sink row by more than 0.07 points or 2.5 mV.
The booster's phase margin moved most (note 12).

20. Operating points with the idle segments at ss_cold
======================================================

At ss_cold the idle segments and the off boosters carry only femtoampere
leakage, and three benches met nodes with no defined voltage. The bias-point
bench found no operating point for code 00 once the cells were extracted, fell
back to a transient one and reported the 0.25 uA generators in a wrong state
(3.02 UT instead of 4.68 UT). It now reaches each code by a transient from a
supply ramp and reads the nodes at the end of each dwell. The compliance sweep
at ss_cold with 1.32 V ran for minutes on one point, because the off booster's
tail and the n-well of its input pair floated. A 0.3/0.13 clamp driven by
ENB_HI now holds the tail at VSS when the booster is off, as two clamps already
held its folding nodes, and the sweep takes 15 s. The held start-up bench is
note 17.

21. Error model with a straight Early voltage
=============================================

The first cut of the error model multiplied the EKV channel current by
1 + VDS/VA, with VA taken from the saturated end of each unit's drain sweep
(VDS from 0.35 to 0.55 V). Its compliance agreed with the transistors within
10 mV at tt, but the 25 uA source read 37.5 mV low at ff_cold (210 mV against
247.5 mV). That source loses its current gradually from 0.35 V down, because
the drain conductance of its 0.5 um cascode and 1 um bottom device grows as
VDS falls, and a single VA taken at large VDS misses it. The length modulation
is now 1 + (V1/VA) log(1 + VDS/V1), fitted together with the forward current
and the inversion coefficient over VDS from 5 mV to 0.55 V. Between 0.1 and
0.5 V the worst fit error of the 25 uA source cascode at ff_cold fell from
2.2% to 0.4%, and the model's 25 uA source compliance there from 37.5 to
22.5 mV off (signoff sim of the model bench on the working
tree of 91780f2, schematic converter with the drawn cells extracted).

22. Idle segments in the error model
====================================

With the device fits of note 21 the model still read the 0.25 uA compliance
25 to 27.5 mV low at ff_hot and ss_hot, on the sinks and on the sources. The
transistor curves kept a slope of about 6 nS down from mid-rail that the
model's cascodes could not give. It is the leakage of the idle 25 uA and
2.5 uA segments on the same pin, which is up to 1% of a 0.25 uA output at
125 C and rises with the reverse bias of their drains. The model now adds the
pin current of both banks with every segment idle, from a DC sweep of the
banks at the same corner. The 0.25 uA figures at ff_hot agree within 7.5 mV,
and the worst corner is ff_cold at 22.5 mV. The sweep counts the selected
range's own segment as idle too, which is the smallest of the three.

23. Booster transfer at ss_cold
===============================

The model takes the booster's offset, gain and output ceiling from an open-loop
DC sweep of one sink_boost with its bias pins at the generators' values. At
ss_cold the sweep from 0 to 0.4 V lost its operating point above the
reference, where the output sits at VSS, and ngspice fell back on a transient
operating point. The sweep now starts at the reference and runs down to 0 V
and up by 30 mV only, which covers the balance point and the ceiling. The
bias core of the model takes its feeds from a transient after a 10 us supply
ramp, as the bias-point bench does (note 20).

24. Generator clamps on the selected lines
==========================================

The selection-leakage bench holds each selected generator's gate line,
cascode line and middle node at 0.3 V with M1 and M3 at zero VDS, so the
current its sources supply is what leaves the segment through its off parts.
With the 0.3/0.13 clamps of note 8 tied to VSS, the 0.25 uA gate line lost
0.94% of the current of its M2 at ff_hot (schematic). Two 0.15/0.13 clamps in
series still lost 0.54%, because the stack cut the leakage by only 1.8 times.
Each clamp now ties its line to the segment's own middle node. An idle
segment is still pulled down through its M2, which is then diode connected,
and when the segment is selected the clamp's leakage flows on through M2
into the outputs' copy instead of being lost. The worst figure fell to
0.025%, on a sink middle node (signoff run of the macro configuration on the
working tree of 47e2337, sink side extracted).

25. Idle sink cascodes on the pin
=================================

With every sink segment regulated, its cascode only has to carry the current
with the booster at its ceiling. The first sizes (16u/2u on the 25 uA range,
8u/4u and 2u/4u below) changed the idle pin current by 0.81 nA between
mid-rail and 0.25 V at ff_hot (schematic), against the 0.75 nA budget. The
cascodes are now 20u/5u (4 squares), 5u/5u and 2.5u/5u, at the length where
the NMOS threshold at ff_hot peaks, with one or two drain fingers. The change
fell to 0.58 nA, and the 25 uA sink compliance at ss_cold is 97.5 mV, so the
smaller cascode costs no headroom there.

26. Area of the regulated booster
=================================

The first draw of the booster with three input pairs, transmission gates and
a 41 um square capacitor came to 44,760 um2 against its 24,000 um2 row,
because every unit size took a row of its own with its ties and channels,
and the 25 um folding sinks made the widest row. The draw script now folds a
row that is more than twice as wide as the others and draws MIM capacitors in
a column beside the rows. The booster's sizes were merged into fewer rows:
every switch is 0.3/0.13, the tails are drawn as 0.5u/4u units beside MPA and
MPB, MNB moved into the row of MNA at 0.5u/25u, the folding sinks are single
1.5u/25u fingers, and the capacitor is two 14u by 60u plates. The drawn cell
is 19,736 um2 and passes DRC and LVS.

27. Booster loop bench at ss_cold
=================================

The loop bench first held six macros (three ranges, pin at mid-rail and near
the rail) in one netlist. At ss_cold no operating point was found by gmin or
source stepping, and ngspice's transient operating point left every case out
of regulation, so the row read -999. A single macro at each code converged by
the first gmin stepping in 3 to 5 s. The bench now holds one macro and steps
through the ranges and pin levels with alter, with an operating point and the
two injections for each case, and reads 85.9 deg at ss_cold on the schematic.

28. Offset split of the booster
===============================

The offset of the regulated booster moves the middle node of the selected
segment and so its output. ``make booster-offset`` takes each device's gm and
current from an operating point of the booster schematic at tt on the 25 uA
range and refers each matched pair's threshold and current-factor mismatch
(the kit's Pelgrom coefficients) to the input. On 47e2337 it gives 0.39 mV for
the input pair, 0.58 mV for the folding sinks and 0.59 mV for the output
mirror, 0.91 mV in all, inside the 1 mV budget. The record is
runs/boost_offset.md.

29. Regulated sources
=====================

Each source pin has a booster of its own (source_boost), the mirror image of
the sink's with NMOS input pairs, because the source middle nodes sit 0.1 to
0.16 V below VDD. The first cuts failed in the following ways, all on the
schematic.

* The 25 uA source lost 1.02% at 0.3 V at ff_hot. The booster's NMOS mirror
  diode (4u/4u) sat at 46 mV of VGS, below 4 UT at 125 C, so the mirror split
  1.8 to 1. The mirror devices are now 1u/32u, which keeps 4 UT of VDS.
* The loop did not regulate at ff_hot (middle node 70 mV off), because the
  folding nodes sat 0.38 V below VDD and left the input devices 9 mV of VDS.
  The folding sources now run near IC 2 (2u/10u units) and the cascode bias
  diode is weaker (0.3u/20u), which puts the folding nodes about 0.2 V below
  VDD. The input devices are one square (8u/8u) for more VGS.
* The booster's gain was 36 dB at ff_hot, and the output swing then cost 1%
  at 0.3 V. The output mirror is now a low-voltage cascode mirror.
* About 15 nA leaked into the output from the minimum-length PMOS halves of
  the transmission gates and the idle clamps at VSG = 0, 5 to 7 mV of offset at
  ff_hot. Those devices are now 1 um long.
* The function bench stopped on "timestep too small" at ss_cold while the
  compensation capacitor returned to VDD. It returns to VSS.
* One or two of the 40 mismatch samples stopped on a timestep error during the
  supply ramp, because a slewing pair's tail, up to 1.5 times its diode from
  DIBL, exceeded the folding current. The folding sources now carry 1.5
  tails, and the clamps under the mirror cascodes are 0.5 um long.
* An idle source generator's middle node rises towards VDD, and an idle
  NMOS reference device on it would turn on. Drain switches cut each idle pair
  from the folding nodes, and both idle drains are tied down alike, so the
  selected pair sees equal leakage on its two folding nodes.

The source cascodes are 9u/0.5u with four fingers, 3u/0.5u with two and
1u/0.5u with one, 15.7 um of drain perimeter per pin. At ff_hot the off-state
source current fell from 3.80 nA to 0.99 nA. The offset split of the source
booster at tt, from the same Pelgrom estimate as note 28 on its operating
point, is 0.49 mV (pair), 0.57 mV (folding sources) and 0.57 mV (mirror),
0.94 mV in all (schematic scratch run, not recorded).

30. Source lifts and PMOS generator clamps
==========================================

The selection-leakage bench at ff_hot read 0.41% of Iu on the 0.25 uA source
middle nodes, from the 0.3/0.13 NMOS lifts that pull an idle middle node to
VSS, and 0.48% on the 0.25 uA PMOS generator gate line, whose clamps went to
VDD. The lifts are now PMOS devices with their gate on the range enable. An
idle middle node is pulled down to about a PMOS threshold, which is still
below every pin level, and a selected lift has its gate 0.15 V above its
source, so it leaks far less. The PMOS generator clamps tie their lines to the
segment's own middle node, as the NMOS ones do (note 24). The bench now holds
every node twice, once with the selected lifts and clamps at their rail and
once overdriven by 0.3 V, so the junction leakage of the node itself cancels,
and it reads 0.042% at worst (signoff sim at ff_hot, working tree after
9238e5a, sink side extracted).

31. Booster loop at the crossings
=================================

The first record of ``make crossings`` with every output regulated (commit
5f55886) missed the source booster's phase margin at ss, 125 C with bcs
passives, where the 25 uA source carries 41.9 uA on slow transistors. Its
compliance there is 265 mV, so with the pin 0.25 V from VDD the booster sits
at its output limit, the middle node leaves the generator's, and the case
has no loop to measure. The specification holds the 25 uA outputs to 0.3 V
and only the 0.25 uA outputs to 0.25 V (0.25 V on the 25 uA range is a
stretch row), so the loop bench now reads every range at mid-rail and
0.3 V and the 0.25 uA range at 0.25 V as well. The 25 uA sink at 0.25 V there
still had 12.7 dB of loop gain and 103 deg of margin.

32. Settling of the trim search
===============================

The trim search reads its codes in one ramped transient per run, each code a
dwell after the last. With 25 us dwells the sinks still moved by 0.075% in the
last 5 us after the step from code 0 to 31, a third of a step. That step turns
on 124 cells of the VGT_MID line at once, and the line is fed by one scaler
unit (158 nA at tt). The first run now dwells 40 us on each code after the
first 80 us, the second run 30 us, and a sample fails if two readings 5 us
apart differ by more than a twentieth of a step. At tt the worst change in the
last 5 us was 0.018 of a step in the first run and 0.002 in the second (seed
1, schematic).

33. Spread of the trim step
===========================

The model's first estimate of the spread of a bank's mean step counted the
trim cells and the replica alone, 0.0013% of Iu for the sinks and 0.0010% for
the sources. The trim search over 40 samples read 0.0034% and 0.0089% (tt,
schematic). The step follows the trim feed, which comes from one scaler leg
of its own (2u/4u PMOS for VGT_MID, 1u/4u NMOS for VGTP_MID), and that leg's
mismatch is common to the four outputs of a bank. The model now reads the leg
sizes from the scaler's device list, fits the leg at its current and counts
it, and gives 0.0030% and 0.0082%. The leg does not widen the trimmed spread,
because every output of the bank is trimmed against the same step.

34. Trim step from a replica, not from the cell's geometry
==========================================================

An LSB cell is a hundredth of a bank unit in W/L, so it cannot share the
unit's width and length. Cells drawn on the generator's own gate line were
swept against the unit at the five corners with the kit's models (single
long devices and short stacks, schematic, a scan outside the benches): the
ratio moved by 22 to 38% from ss_cold to ff_hot on the 25 uA range and by
60 to 75% on the 0.25 uA range, because the threshold of a long, narrow NMOS
follows its length and width differently from the unit's over temperature.
The step window of 0.2 to 0.25% allows 25%. PMOS cells of the unit's finger
width held within 3 to 10%, and NMOS stacks of unit-length devices within 2
to 6%, but those need 5 to 28 devices in series for each bit.

Each range of each bank therefore has a trim line of its own (VGT_LO, VGT_MID,
VGT_HI and VGTP_*): a replica of 28 cells takes one scaler unit, a sixteenth
of Iu, from a leg beside the generator feeds, so one step is Iu/448 = 0.223%
whatever the cell's threshold, and no switch sits on a shared generator line.
The trim bench at tt (schematic, commit a0a1cc6) reads 0.209 to 0.216%, 4 to
6% under design because the replica sits at VDS = VGT while the cells see the
middle node at about 4.3 UT.

35. Source switches and their leakage at ff_hot
===============================================

The cells are switched in their sources. A 0.3/0.13 NMOS leaks 0.72 nA at
ff_hot with 0.12 V across it (0.97 nA at 0.15 um width, 1.2 to 13 nA at
greater length, 0.48 nA for two in series), while one step of the 0.25 uA
range is 0.97 nA there, so a single switch left bit 0 nearly on. The 0.25 uA
segments use a tee: two series switches whose middle is lifted to the far
rail when off, so the upper switch sees a negative VGS and leaks about
0.13 nA (into the middle node) instead of 0.64 nA (out of it). The 2.5 uA
sink switches are single 0.3/0.13 devices (3.6 nA for five bits, 0.08% of Iu
at ff_hot) and the 25 uA switches are scaled with their bit. The single PMOS
switches first used on the 2.5 uA sources leaked 0.30% of Iu at code 0 at
ff_hot, with bit 0 at 0.82 of a step and a DNL of 0.67 LSB, so those sources
use the tee as well; at ff_hot they now read 0.25 LSB of DNL and 0.02% of
leakage (trim bench, schematic).

36. Partial units of the fixed bottom
=====================================

Code 16 must give the untrimmed four units, so each fixed bottom is three
units and a partial unit of six sevenths. Drawn as a single finger at six
sevenths of the unit width, the partial unit of the 25 uA and 2.5 uA sinks
gave 5.6% less than six sevenths of a unit at tt, and code 16 read 1.44% and
1.37% under the untrimmed bottom at the same bias (trim bench, schematic).
The 25 uA source partial unit gave 3% more (0.62% high). The sink partial
units are now 9.5% wider than six sevenths of a unit, the 25 uA source one 3%
narrower, and the 0.25 uA sink one keeps the unit width at seven sixths of
its length less 3.6%. The widths are set at tt; the corners are read by the
trim bench's mid-scale row.

37. Operating point at ss_cold with the trim cells
==================================================

With the trim cells of both banks in the macro, the compliance sweep at
ss_cold failed Newton iteration, gmin stepping and source stepping at every
point and fell back to a transient operating point, in which the 25 uA sinks
sat at 0.23 uA. Either bank alone converged at once. Raising the iteration
limits to 500 (itl1, itl2) with a 1 Tohm shunt on every node (rshunt) let the
sweep converge from its second point and run in 2 min 14 s, with sink and
source compliance of 97.5 and 105 mV (schematic, tt trim code 16). The shunt
adds at most 1.3 pA to a node, a thousandth of the smallest leakage row.

38. The trim bench reads a transient, not operating points
==========================================================

The first trim bench swept the code as a DC source. Every point needed gmin
stepping, about 10 s each at tt and over a minute at ss_cold, which put the
bench past 20 minutes a corner. The bench now holds each code in one ramped
transient per range and reads the end of each dwell. The 0.25 uA trim line
has a time constant of about 20 us (10 pF of cell gates on the 0.47 uS of its
replica), and each switching cell couples charge into it, so with 20 us
dwells the bit weights of that range read 0.67 to 1.14 of their design; that
range now dwells 150 us, the 2.5 uA range 20 us and the 25 uA range 10 us,
with each code ramped over 2 us: a 0.5 us ramp stopped the ss_cold run on a
timestep too small, and 100 us dwells on the 0.25 uA range raised its DNL at
tt from 0.69 to 1.14 LSB. The codes other than 0, the five single bits, 16
and 31 are taken from the bit weights.

39. Bit weights of the 0.25 uA sinks do not add
===============================================

On the 0.25 uA sinks the output with one bit on rises by 1.035, 2.067,
4.125, 8.215 and 16.287 mean steps at tt, and by up to 16.54 at ff_hot, while
all five bits on give exactly 31, so a code with many bits on carries less
than the sum of its bits. DNL and INL reach 0.69 LSB at tt and 1.44 LSB at
ff_hot (trim bench, schematic). The sources of the same range and every
other segment add to within 0.26 LSB. The effect grows with temperature and
with the number of cells on, as a droop of the 0.25 uA trim line with the
load of the cells would; the line carries 124 cells of 0.15u/120u on 15.6 nA,
and its voltage with the code was not probed yet. The rows trim_dnl,
trim_inl, trim_dnl_samples and trim_lsb_max stay open with these figures.

40. Register at transistor level beside the macro
=================================================

The shift bench runs the register's kit-cell netlist at transistor level in
the macro and writes a frame through SCK, SDI and CSB. Every run stopped on a
timestep too small at the first SCK edges (60.5 to 63 us), naming the reset
or reference node: with 10 ns edges, with 20 fF loads on the serial pins
(now in the macro top), with 100 ns edges, and with reltol 1e-3 (schematic,
tt). The register passes its testbench on the RTL and on the kit-cell
netlist in Icarus, so the bench stays in as a listed miss; a d_cosim model
of the gate-level netlist is the next attempt.

41. Compliance read from a slow ramp
====================================

The first whole run with the trim cells (commit 9333059) spent 26 minutes on
the 0.25 uA compliance sweep at ss_cold with the drawn cells extracted: every
point of the DC sweep failed gmin and source stepping and fell back to a
transient operating point of several minutes, even with the iteration limits
of design note 37. The compliance decks now ramp the distance from 0.8 V to
0.02 V over 2 ms in a transient and read the currents against it. The same
bench ran in 4 min 16 s there (sink 97.4 mV, source 81.0 mV), and at tt the
25 uA figures are 149.3 mV for sinks and sources and 332 Mohm (from 135 mV,
140 mV and 407 Mohm by the DC sweep before the trim, extracted), the knee
read a little later because the booster follows the ramp.

42. Run time of the loop bench with the trim cells
==================================================

In the whole run of commit fe73abd the loop bench (benches/boost.sp) took
about 26 minutes at ff_hot and reached signoff's 30-minute limit at the other
corners, where it took 5 to 7 minutes before the trim cells. Its 28 AC
analyses now see about 1,700 devices against about 750. The bench gets an
hour a run (minutes = 60), which brings ``.ci/run`` over its 30-minute aim on
this machine; fewer AC points or a loop bench on the core without the unused
range's trim cells are the ways back.

The same run spent 30 minutes on only four of the fourteen cases of the loop
bench at tt, each operating point starting with gmin stepping after Newton
iteration had used up the raised limit of 500 iterations of design note 37.
The compliance decks no longer need that limit, since they read a ramp
(design note 41), so the options keep only the node shunt; the effect of this
on the loop bench's time was not measured before this note was written.

43. Trim lines of the ranges that are off
=========================================

With the trim cells in, every operating point of the macro at ss_cold failed
Newton iteration, gmin stepping and source stepping and fell back to a
transient operating point. In the loop bench at ss_cold that fallback gave a
state with the 0.25 uA middle node at 0.368 V and its trim line at 25 mV, so
every 0.25 uA case read as out of regulation (-999 deg in the whole run of
commit 2c9c30b). The trim lines of the two ranges that are off had nothing
on them but their replica diodes without current, so each floated on
leakage. A keep-alive in the range scaler now feeds each such replica a
little (MZT*, a 0.15u/20u PMOS from VDD on EN, for the sinks, and MZP*, a
0.15u/100u NMOS to VSS on ENB, for the sources). With its range on, a
keep-alive sees a gate drive of zero and passes about 30 pA at ff_hot. The
operating point at ss_cold then converges by gmin stepping in about 35 s,
with the 0.25 uA middle node at 95.7 mV and its trim line at 0.244 V (the
loop bench's netlist, drawn cells extracted, a run outside the benches),
and the whole run of the loop bench finds a margin in every case.

44. The 0.25 uA trim lines
==========================

At ff_hot a 0.15u/120u cell of the 0.25 uA sinks passes 0.45 nA at VGS = 0
with 88 mV across it, four fifths of its design current of 0.56 nA, so that
trim line sits near 55 mV there. A DC sweep of all 32 codes at ff_hot
(schematic, a run outside the benches) showed two effects. The replica diode
saw VDS = VGT, 1.6 UT, while the cells see the middle node at 4.7 UT, so the
step was 0.293% against the 0.223% of design. The gate current of the cells
also loads the line: about 20 pA out of each cell that is off, whose source
and drain sit above its gate, and 3 pA into each cell that is on. The line
therefore fell by 5.4 mV from code 0 to code 31 and the bits did not add
(INL 0.63 LSB, and 0.46 LSB of DNL from the bit weights). This is the cause
that design note 39 left open.

The scaler feed now goes into the replica's drain, and a follower from that
drain drives the cells' gate line (VGL_LO) with four units of bias, so the
replica's drain sits one VGS above the line and the loop holds the line
whatever the cells draw. A 2 pF MIM on the drain is the loop's dominant
pole. The same sweep then gave a step of 0.221% at ff_hot, 0.07 LSB of INL
and 0.15 mV of line movement over the codes, and at tt 0.215% with 0.01 LSB
of INL. The 0.25 uA sources have the same follower in PMOS (VGLP_LO), so
that their line settles on the loop and not on the 20 us of a replica diode.

The first clamps tried on the trim lines of the ranges that are off were
NMOS switches to VSS (design note 43). With its range on, such a switch sits
at VGS = 0 and leaked 8.4 nA of the 15.6 nA feed at ff_hot, which put the
step of the 0.25 uA sinks at 0.16%. The lines are now held by keep-alives of
the other type instead.

45. Partial units and the replica count
=======================================

The partial unit of every sink segment is now one unit in series with six
units in parallel, all of the segment's own unit size on its gate line,
which is six sevenths of a unit whatever the corner (design note 36 had
single fingers sized at tt, whose ratio moved with the corner). Drawn, each
segment's seven partial units sit in the group of its fixed units about one
centre. The source segments keep their single-finger partial units, which
read at most 0.13% at code 16.

A cell passes 3 to 6% less than a replica cell because it sees the middle
node where a replica sees its own VGS or more, so with 28 cells the step
read 0.209 to 0.216% at tt against 0.223% and code 16 fell short of the
untrimmed bottom by up to sixteen times that difference (0.28% on the 25 uA
sinks at tt with the composite partial units, trim bench, schematic). Each
replica now has 27 cells, a design step of Iu/432 = 0.231%, which puts the
expected step near 0.22% and code 16 within about 0.1% of the untrimmed
bottom. The drawn bank shares 27 replica fingers over the four sinks as 7,
7, 6 and 7.

46. Trim transients that stop on a timestep
===========================================

The trim bench's transients stopped on a timestep too small at a code ramp
in most runs at ss_cold and in some at tt, at a ramp that changed from run
to run and with the trouble named at VREF, a trim input or a range pin.
Shorter steps (1 us, 0.5 us), a 5 us ramp, backward Euler, ideal resistors
in the V-to-I converter, itl4 = 100, trtol = 20, minbreak = 10 ns and a
dwell off the time grid each moved or kept the failure, and a tanh bit
drive made it worse. With each output's code ramp started 0.2 us after the
one before, the same ss_cold run reached the end of the 0.25 uA sequence,
and four of five seeded runs there did (schematic), but with sixteen
breakpoints at each code change the 0.25 uA transient alone took about
17 minutes on the extracted bank in a whole run, which was stopped there.
The bench now ramps the sources 1 us after the sinks, and in the whole run
of commit 6c1a98a every trim transient reached its end, at every corner and
in the four samples.

A transient run again inside the deck with shorter steps did reach its end,
but signoff reads the stop of the first attempt in the log and counts the
run as failed, so each bench takes one transient. The same run stopped the
function bench at ss_cold at 18.7 us and one start-up of the trim search at
11.9 us, both with 0.5 us steps, where 0.2 us steps went through; both now
take 0.2 us. The shift bench stops at the first SCK edges with 0.5, 0.2 and
0.1 us steps alike, with the trouble at its reset node.

The two start-up stops first appeared with the 0.25 uA followers, so the
shorter step may only hide a circuit cause. With the 0.25 uA range off, the
follower's bias device sits on the clamped VGN_LO and carries nothing, so
the cells' gate line floats on leakage between the follower and the cells.
A bias that stays on with the range off was not tried.

47. Model bench on two compliance ramps
=======================================

The model bench at ss_cold stopped with an array-size error in the whole run
of commit 2c9c30b. Since the compliance decks read transient ramps (design
note 41), each sweep keeps the time points its own circuit needed, 1,083 on
the 25 uA range against 1,008 on the 0.25 uA range, while the bench stacked
both on the grid of the last one it read. Each transistor curve is now taken
onto one 2 mV grid from 0.02 V to 0.8 V before the model is compared with
it, and a sweep short of that span fails. The model's compliance rows then
read 8.5 to 28.1 mV over the corners (whole run of commit 6c1a98a, drawn cells
extracted).

48. Bench run time, and a trim bench that read too early
========================================================

The whole run of commit 2c21ade took 4,765 s on the CI machine, far over the
30 minutes that CI is given, and its faults check did not reach the planted
trim fault, whose build stopped there (``make netlists layout`` in the
fault's copy; the same build of the same patch goes through here, so the
cause was not found; the layout rule now deletes its GDS before it draws
one).

Where the time goes. One operating point of the whole macro, with the
sink bank extracted, takes about 2,700 Newton iterations and 40 s at tt:
the direct iteration does not converge in 400 iterations, source stepping
fails, and dynamic gmin stepping gets there; 80% of the time is the device
equations. Other gmin and source-stepping settings moved it by under 10%
(one ngspice run each, trim bench netlist at tt). A DC sweep of the trim code fell back to gmin stepping at
nearly every quarter code, so the trim bench stays a transient. Every ac
analysis computes its own operating point, so the loop bench paid 35 of
them a corner, 7 for its cases and 28 for its injections.

- The loop bench now opens sink booster 0 and source booster 0 together:
  one analysis with both voltage injections and one with both current
  injections, 21 operating points a corner. At tt its fourteen margins and
  crossings agree with one loop opened at a time within 0.003 deg and
  0.001% (boost bench at tt, commit 2c21ade against the working tree).
- In the 0.25 uA transient of the trim bench, 5,475 time points were taken
  and 1,647 rejected on truncation error, against 40 points for the first
  60 us with no code step: at each step the trim switches' nodes in the
  source bank swing 1.1 V at up to 8e8 V/s. Estimated wire loads of 2 fF on
  those nodes did not change the count, and neither did code ramps of
  0.5 us instead of 2 us. A truncation error tolerance of 30, set just
  before the 0.25 uA transient, took 3,192 points and moved every reading
  by at most 4 ppm, 0.2% of a step (0.25 uA range at tt against the run of
  2c21ade). It is not in the bench: the bench's reset before each range
  drops an option set before it, so the line written at the top of the
  control block had no effect in the whole run of d7c6f91, and the same
  transient with it and without it takes the same 5,475 points. Set after
  each reset it is still to be run at every corner.
- The faults check runs a planted fault's row at every corner one after
  another; on the macro's trim bench that is about 40 minutes. The planted
  trim fault is now judged on a bench of the sink bank alone
  (``benches/nsink_trim.sp``, signoff/nsink_bank.toml): the 2.5 uA
  segments on ideal lines, static codes, one operating point each, about a
  second each; its currents go through the same step, DNL and INL
  arithmetic as the macro's trim bench (``benches/trim_figures.py bank``). Its steps are 0.216 to 0.238% of the output over the
  corners and its DNL at most 0.30 LSB (ff_hot), and with the fault the
  largest step reads 0.271 to 0.300% (signoff run signoff/nsink_bank.toml,
  commit e231747, extracted).

Reading too early. The trim bench read each code at the end of a dwell of
60, 20 and 10 us on the three ranges. At ss_hot a reading taken earlier in
the same dwell gives a larger DNL: on the 2.5 uA sinks 1.90, 1.24 and
0.66 LSB at 10, 15 and 20 us, and 0.06 LSB after 60 us of dwell; on the
25 uA sources 2.83, 1.31 and 0.64 LSB at 5, 8 and 10 us, 0.03 LSB at 20 us
and 0.005 LSB at 40 us (trim bench at ss_hot, one run with the dwells of
2c21ade and one with 60 and 40 us). A trim line drops when cells turn on and
recovers from one scaler unit, as design note 32 found for the trim search.
The misses of trim_dnl at ss_hot, 0.66 LSB on the 2.5 uA sinks and 0.64 on
the 25 uA sources in the whole run of 6c1a98a, were that, and not the
DAC. The 2.5 uA range now dwells 60 us and the 25 uA range 30 us; the
0.25 uA range kept its 60 us, where its sinks read 1.05, 0.18 and 0.03 LSB
at 30, 45 and 60 us. The 0.25 uA sources' code-16 error (0.343, 0.340 and
0.339%) and leakage (0.328 and 0.329%) do not move with the time of the
reading, so those misses are the circuit's. Holding code 16 first and
stepping from 8 straight to 31 was tried to save a step; the 2.5 uA sinks
then still moved by 0.16% in the last quarter of the dwell at ss_cold, and
it was dropped.

49. Bench run time, second pass
===============================

.ci/run on a fresh clone of commit 3b5f51b took 7,517 s here, past the
2 hours at which CI stops (row ci_run_time). Each bench was aimed again at
what it must show; the figures below are from ``signoff sim`` at tt with
the drawn cells extracted, against the whole run of 3b5f51b.

- Trim bench. The time points at a code step grow with the size of the step
  (0.25 uA range at tt, run of 3b5f51b: 1,168 after the step from 16 to 0
  and 1,130 after 16 to 31, against 110 after 0 to 1). The bench now holds
  code 0 from its operating point, so the step from 16 to 0 is gone and
  code 16 is read after the step from 8, as before. The truncation error
  tolerance of 30 of note 48 is set after each reset. With code 0 held for
  one dwell, the run at tt and its four samples took 5,750 s of one thread
  against 10,858 s, and every figure agreed within 0.0004 LSB and 0.0001%
  (the largest step 0.22606 against 0.22605%, the samples' worst DNL 0.2876
  against 0.28761 LSB), as did ss_hot, ff_hot and ff_cold within 0.001 LSB
  and 0.0008% (the leakage at ff_cold 0.0064 against 0.0072%). At ss_cold
  it read a DNL of 7.8 LSB on the 2.5 uA sinks: there the operating point
  of that range is the zero-current state, the converter starts up 20 to
  40 us into the first dwell, and the sinks are still about 0.6% short at
  its end. Code 0 is now held for two dwells and read at the end of the
  second, where the old sequence read it; one ss_cold mismatch sample,
  which CI does not run, stopped on a timestep too small at 242.5 us, at
  the code ramp from 4 to 8 of the 0.25 uA range, with the trouble at trim
  input tsnk0.
- Loop bench. Every ac analysis computes its own operating point, and with
  keepopinfo it keeps it as a plot of its own; the offsets and output
  currents of each case are read there, so the bench takes 18 operating
  points a corner instead of 28. At tt it took 1,075 s against 1,524 s,
  and its fourteen cases print the same margins, crossings and gains.
- Held start-up bench. 50 ns steps instead of 10 ns: the time to 90% moves
  by at most 0.012 us (12.765 against 12.777 us at ss_cold, the corner
  nearest its row) and the run takes about 95 s against about 270 s.
- Function bench. Steps of up to 0.5 us stopped it at ss_cold at 18.7 us
  (note 46, and again now). A breakpoint every 0.2 us until 30 us now holds
  the step to 0.2 us through the supply ramp and the start-up, and the
  dwells take steps of up to 0.5 us: 3,383 time points at tt against 5,638.
  Against the run of 3b5f51b, at every corner, each figure in percent
  moves by at most 0.0006 points (the worst error 0.15505 against 0.15559%
  at ff_hot), the range ratio by at most 0.0004, and the code 11 current by
  at most 2.7 pA (3.2 against 5.9 pA at tt); at ff_hot it reads the same
  0.99367 nA.
- Model bench. The decks that need no fitted parameter run side by side:
  both compliance sweeps beside the characterisation, and the four booster
  decks beside the idle deck, each a one-thread ngspice. At tt its 48
  printed figures are the same, and it took 217 s against 416 s in the
  run of 3b5f51b. The faults check runs this bench's planted fault at five
  corners, two at a time.

In the whole run of commit 3b7c056 (.ci/run on a fresh clone, drawn cells
extracted) make test took 5,074 s against 7,517 s: the spec check 4,152 s
against 5,827 s and the faults check 689 s against 1,462 s. Summed over
corners and samples, in seconds from a run's deck to its log, the trim
bench took 10,035 s against 18,372 s, the loop bench 5,275 s against
6,396 s, the held start-up bench 461 s against 1,392 s and the function
bench 1,054 s against 1,693 s; the trim search, unchanged, took 9,155 s.
Every row keeps its verdict, and no figure of the results table moved by
more than 0.001 LSB, 0.0006 percentage points, 0.05 pA or 0.012 us. At ss_cold the
operating points of the 2.5 and 25 uA ranges at trim code 0 converge only
by ngspice's transient fallback after gmin and source stepping fail, which
signoff notes; at the end of the second dwell, where code 0 is read, every
output and reference of those ranges moves by under 6e-7 of itself over
the last 10 us. CI is still over its 30 minutes (row ci_run_time).

Tried and not kept (one ngspice run each, trim bench netlist at tt unless
said): KLU, whose operating point had not finished after 150 s against
67 s; the transient operating point (optran), which found the zero-current
state after 10 us and had not finished after 150 s with 40 and 100 us;
itl1 of 500 (3,022 iterations in all) and 3,000, with which the direct
iteration still failed; gminsteps = 0, whose source stepping found the
zero-current state; a DC sweep of the code in tenths, which fell back to
gmin stepping at codes 0.5 and 1.5; itl4 = 40 (the same 6,297 points on
the 25 uA range); 10 us code ramps (6,845 points); breakpoints every
0.2 us through the trim search's start-up with 1 us steps after it (993
points against 1,055 with 0.2 us steps throughout, both with the tolerance
of 30). Steps of up to 0.5 us from the start stopped the function bench at
ss_cold at 18.7 us on a timestep too small at trim input tsnk0, and
stopped five trim search samples at the end of the supply ramp (two read
at 9.6 and 10.3 us) with the trouble at VREF, before the run was stopped
with 24 samples through. The tolerance of 30 took the trim search's first
pass of sample 1 from 1,333 time points to 1,055, but stopped sample 24 at
9.54 us, at VREF again, with 16 samples through. The trim search keeps its
0.2 us steps and the default tolerance; the trim bench starts from an
operating point, with no supply ramp.
