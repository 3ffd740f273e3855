====================
Essmir architecture
====================

1. Design
=========

A V-to-I converter (``vtoi``) forces VREF = 0.2 V across one rhigh resistor of
80 kohm and delivers a copy IMST of the resulting 2.5 uA master current. A range
scaler turns IMST into feed currents for two low-voltage cascode bias generators
after Minch, one NMOS and one PMOS. The generators bias four cascoded NMOS sinks
and four cascoded PMOS sources. A combinational range decoder of kit cells turns
the static pins RNG[1:0] into one-hot enables and their complements.

Each of the three ranges has its own generator segment and its own segment in
every output. A segment's devices are scaled with its range, so every segment
runs at the same inversion level (IC about 2 at the fast and hot corner), except
the 0.25 uA source segment, which runs at IC about 0.75 for a shorter knee. Only
the selected range's segments carry current. Code 11 selects none.

2. Ports
========

The macro has the ports listed below.

========== ========= ===================================================
Port       Direction Description
========== ========= ===================================================
VDD        supply    1.08 to 1.32 V
VSS        supply    ground and substrate
VREF       input     0.2 V reference, PMOS gate
RNG[1:0]   input     00 = 0.25 uA, 01 = 2.5 uA, 10 = 25 uA, 11 = off
ISNK[3:0]  output    cascoded NMOS sinks, Iu each into the pin
ISRC[3:0]  output    cascoded PMOS sources, Iu each out of the pin
========== ========= ===================================================

3. Generator and output segments
================================

A generator segment holds M2 (one unit), M1 (m units of M2, diode connected
above M2 and fed with Ib/n) and M3 (three cascode units, diode connected, fed
with Ib), with n = 3. Then IF/IR of M2 is 1 + m(1 + n) at any current. The
25 uA segment uses m = 6 (IF/IR = 25). The 2.5 uA and 0.25 uA segments use
m = 8 (IF/IR = 33), because their sink bottom devices need more drain
resistance at 125 C. An output segment holds a bottom device of k = 4 units of
M2 and a cascode of 16 cascode units, so Iu = 16 Ib/3 and each generator
segment draws Iu/4. The unit sizes are listed below (W/L in um).

======== ============= ============== ============== ==============
Range    NMOS M2 unit  NMOS cascode   PMOS M2 unit   PMOS cascode
======== ============= ============== ============== ==============
25 uA    6/1           15/10, sink    16/1           2.25/0.5
                       4.8/3.2
2.5 uA   6.4/10        6/20           7/4.4          0.45/1
0.25 uA  0.6/10        1/16           2/5            0.45/2.5
======== ============= ============== ============== ==============

An idle generator segment has its two gate lines clamped to its own rail. An
idle output segment has its middle node lifted to the opposite rail by a long
switch (PMOS to VDD in a sink, NMOS to VSS in a source), so its cascode is
reverse biased against the pin. NMOS clamps and switches on nanoampere nodes are
0.3/0.13, because the kit's NMOS leaks more when longer at 125 C. The source
cascodes are short to keep their drain junction leakage on the pin low.

The 25 uA sink cascode is not biased from VCN_HI. Each sink has its own booster
(sink_boost), which holds the sink's middle node at the generator's middle
node VX_HI by driving the cascode gate, so the output resistance is
r_b gm_c ro_c (1 + A). The booster is a folded cascode with a PMOS input pair
and a PMOS mirror output. Its tail and bias legs mirror VGP_HI, so it is off
whenever the 25 uA range is, and a clamp driven by ENB_HI then holds the
cascode gate at VSS. The booster's figures, with the bank and the boosters
simulated from their extracted layouts (boost and boost_cell benches, commit
named in the README's results), are listed below.

============================== ============ ============ ============ ============ ============
Figure                         tt           ss_cold      ss_hot       ff_hot       ff_cold
============================== ============ ============ ============ ============ ============
Loop phase margin (deg)        71.7         66.6         71.2         75.9         72.9
Loop unity gain (MHz)          0.49         0.43         0.31         0.53         0.82
Loop DC gain (dB)              47.9         49.7         48.2         41.9         45.5
Supply current (uA)            0.37         0.22         0.31         0.68         0.57
============================== ============ ============ ============ ============ ============

The offset sigma at tt is 1.52 mV over 40 seeds of the kit's mismatch model,
from a deck outside CI with the booster extracted. The output swings to within
10 mV of VDD at ss_cold and to 0.99 V at ff_hot (booster schematic).

4. Range scaler
===============

IMST flows into a stacked pair of NMOS diodes: the bottom (16 units of 1u/4u)
sets VNR and the top sets the cascode gate of every NMOS leg, so every leg
bottom sees the reference VDS. Legs of 1, 3, 10 and 30 units sink the PMOS
generator feeds. A cascoded NMOS copy of IMST feeds a wide-swing PMOS reference
(16 units of 2u/4u) whose cascode gate comes from a separate narrow PMOS diode.
Cascoded PMOS legs of the same ratios source the NMOS generator feeds. The
0.25 uA PMOS feeds are stacks of ten units in series. The 0.25 uA NMOS feeds
mirror an NMOS reference of their own (0.5u/20u units), fed by a PMOS stack,
because an NMOS stack reads 7% low. Range selection switches only gates: a leg
gate is connected to its reference when enabled and tied to its rail when not.
Between IMST and a feed there are at most two mirror stages, except the
0.25 uA PMOS generator feeds, which have three.

5. V-to-I converter
===================

A two-stage Miller OTA with a PMOS input pair drives an NMOS follower over the
rhigh resistor. The OTA tail, its second stage and the IMST copy mirror the
master PMOS diode, so the converter is self-biased. A start-up injector pulls
the master PMOS gate down while the follower gate is low and is turned off once
it rises. The injector is a 0.15/160 NMOS, so with VREF held at 0 V its own
drain current stays below 0.25 uA (10% of the master current) at every corner.
Compensation is 0.49 pF of cmim with a 45 kohm rhigh nulling resistor.

6. Drawn core
=============

The NMOS generator (nbias_gen), the sink bank (nsink_bank) and the sink booster
(sink_boost) are drawn by layout/draw_core.py from the kit's PCells, one PCell
per unit, with sizes read from the leaf netlists. Every device is split into
one-finger units. Units of the same size share a row in common-centroid order
(the four sinks of a range as A B C D D C B A, the generator's M2 inside its
M1 units) with a dummy at each row end. Each row lies between two substrate or
well tie strips, well inside the 20 um of rule LU.b. PMOS rows
sit in n-wells of their own beside the NMOS rows. Each terminal rises on a
Metal2 strap at its own x to one Metal3 track per net, so no router is needed
and a via at a crossing is the only join. Every port is labelled on its Metal3
track in the top cell. The generator's units cannot share rows with the bank's
because the two are separate cells, and they are drawn with the same unit
sizes and orientation. Magic extracts capacitance only, and every bench of the
macro simulates the three cells from their extracted netlists.

7. Budgets
==========

The quiescent current at tt on the 2.5 uA range, outputs excluded, is budgeted
as follows against a limit of 35 uA.

========================================= ========
Branch                                    Current
========================================= ========
Master branch, OTA tail and second stage  7.5 uA
IMST copy into the scaler reference       2.5 uA
NMOS copy into the PMOS reference         2.5 uA
PMOS cascode bias                         0.16 uA
Both generator segments                   1.25 uA
Start-up branch once started              < 0.1 uA
Total                                     13.9 uA
========================================= ========
