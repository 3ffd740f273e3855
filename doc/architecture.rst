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
resistance at 125 C. An output segment holds a bottom device of k = 4 units
of M2 and a cascode, so Iu = 16 Ib/3 and each generator segment draws Iu/4. The unit sizes are
listed below (W/L in um). The cascodes are sized for their knee and leakage
alone, because a booster supplies the output resistance on every range.

======== ============= ================ ============= ================
Range    NMOS M2 unit  NMOS cascode     PMOS M2 unit  PMOS cascode
======== ============= ================ ============= ================
25 uA    6/1           20/5, 2 fingers  16/1          9/0.5, 4 fingers
2.5 uA   6.4/10        5/5              7/4.4         3/0.5, 2 fingers
0.25 uA  0.6/10        2.5/5            2/5           1/0.5
======== ============= ================ ============= ================

An idle generator segment has its two gate lines clamped to its own middle
node, so M2 is then diode connected and pulls the segment to its rail, and a
selected segment's clamp leakage flows on through M2 into the outputs' copy.
An idle output segment has its middle node lifted towards the opposite rail
(a PMOS to VDD in a sink, a PMOS to VSS in a source, which stops about a
threshold above VSS), so its cascode is reverse biased against the pin, and
its cascode gate is clamped to the pin's own rail by its booster. NMOS clamps
and switches on nanoampere nodes are 0.3/0.13, because the kit's NMOS leaks
more when longer at 125 C.

Each output pin has a booster (sink_boost or source_boost), which holds the
selected segment's middle node at its generator's middle node (VX_LO, VX_MID,
VX_HI, or VXP_* for the sources) by driving that segment's cascode gate. A
booster has one input pair per range, sense gate on the segment's middle node
and reference gate on the generator's, with its own tail, which is off and
has its source node clamped when its range is idle. The three pairs share the
folding nodes of one folded cascode, whose output carries a 2.5 pF cmim and
reaches the three cascode gates through transmission gates. The sink pairs
are PMOS in a well at VDD, so an idle pair stays off, and the source pairs
are NMOS, cut from the folding nodes by drain switches when idle. Every
booster is biased from one line of the scaler, VBB, a PMOS diode fed with
Iu/8 of the 2.5 uA range on every range, which is pulled to VDD with code 11.
The booster figures, with the sink side simulated from its extracted layouts,
are in the README's results and the design notes.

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
M1 units) with a dummy at each row end. A row more than twice as wide as
the others is folded into several rows, matched devices sharing each. The
composite partial unit of a sink segment (one unit in series with six) is
drawn from the segment's own unit and shares its rows, with the two units of
every pair placed symmetrically about the centre of the group and the single
units of each segment on either side of it. The 2.5 uA and 0.25 uA segments,
whose units are longer than wide, stand upright under one poly sheet per row.
Their composite nodes are kept in one channel, which is shared by the two
2.5 uA rows. The trim cells of a range stand upright in one group per sink,
each group under its own poly sheet and holding a share of the range's
replica in common-centroid order. Where the replica's fingers do not divide
by the number of sinks, the shares differ by one finger, and the split is
taken that leaves the replica's centroid nearest the cells of the farthest
sink. MIM capacitors are drawn in a column beside rows narrower than
the block where one fits, else right of the block, with both plates brought
down to Metal3. Each row lies between two substrate or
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
Booster bias line                         0.31 uA
Eight boosters, about 0.4 uA each         3.2 uA
Start-up branch once started              < 0.1 uA
Total                                     17.4 uA
========================================= ========

The boosters raise the total from 13.9 uA, and the budget of the plan for
them is 25 uA in all. Each booster must draw at most 1 uA at ff_hot.

8. Fine trim
============

Every output has a 5-bit trim code from a serial register (SCK, SDI, CSB,
RSTN, SDO), 40 bits, output 0 first and the most significant bit first. On
each of its three segments, bit b switches 2^b trim cells beside the fixed
bottom, drains on the regulated middle node. The fixed bottom is three units
and a partial unit, so code 16 (after reset) gives the untrimmed four units.

The cells of each range and bank sit on a trim line of their own
(VGT_LO, VGT_MID, VGT_HI for the sinks, VGTP_* for the sources), set by a
replica of 27 cells fed with one scaler unit from a leg beside the
generator feeds. A cell therefore carries Iu/432 less the 3 to 6% that its
lower VDS costs it, about 0.22% of Iu, whatever its threshold, and no switch
sits on a generator line. On the 2.5 uA and 25 uA ranges the replica is a
diode. On the 0.25 uA range the feed goes into the replica's drain and a
follower from that drain drives the cells' gate line (VGL_LO, VGLP_LO), so
the replica stays saturated where the narrow sink cells run near VGS = 0 at
ff_hot and the cells' gate current does not move the line with the code. A
keep-alive in the scaler feeds the replicas of the ranges that are off. The
partial unit of every segment is one unit in series with six units, six
sevenths of a unit at every corner. The cells are
switched in their sources: single switches on the 25 uA segments (scaled with
the bit) and on the 2.5 uA sinks, and a tee of two switches with a lifted
middle on the 0.25 uA segments and the 2.5 uA sources, where a single
switch leaks as much as a step at ff_hot.

The table below lists the cells.

======== ================ ================ =====================
Range    Sink cell        Source cell      Switch
======== ================ ================ =====================
25 uA    0.6u/11u         1.6u/11u         single, 0.3u x 2^b
2.5 uA   0.32u/55u        0.35u/24.5u      single (sinks), tee
0.25 uA  0.15u/120u       0.2u/55u         tee
======== ================ ================ =====================

The register is kit logic on the same supply; its latch outputs drive the
switches directly (TSNK active high, TSRCB active low). The benches of the
analog rows hold the trim inputs at static codes through benches/trim_static.inc.
