=================
Essmir datasheet
=================

1. Design
=========

This datasheet describes the macro as built at commit 6e5b584, where only the
25 uA sinks are regulated. The regulated outputs of the current design (a
booster on every sink and every source, on every range) are not in it yet, and
every figure below names the run that made it. Sections 1.3, 6.5 and 7
describe the fine trim and its serial register; the other sections still
describe the untrimmed build. The current figures are in the README results
table and in ``signoff/pending``.

Essmir is a programmable cascoded bias-distribution macro for IHP SG13G2. A
V-to-I converter forces a 0.2 V reference across an 80 kohm rhigh resistor and
makes a 2.5 uA master current. A range scaler copies it by decades into a unit
current Iu of 0.25, 2.5 or 25 uA, and two low-voltage cascode bias generators,
one NMOS and one PMOS, bias four cascoded NMOS sinks and four cascoded PMOS
sources. Every output carries Iu. The generators follow Minch (B. A. Minch, "A
Low-Voltage MOS Cascode Bias Circuit for All Current Levels", slides, Cornell
University, 2002, section "Low-Voltage Cascode Bias Circuit"). In each
generator segment a diode-connected device of m units, fed with Ib/n, sits
above a one-unit bottom device and shares its gate, and a cascode diode fed
with Ib sets the middle node between them. This fixes IF/IR of the bottom
device at 1 + m(1 + n) at any current (n = 3), and the output drains sit just
above their saturation voltage on every range.

Each range has its own generator segment and its own segment in every output.
Only the selected range's segments carry current, and the idle ones are held
off. On the 25 uA range each sink has a booster amplifier that holds the sink's
middle node at the generator's own middle node by driving the sink's cascode
gate. Every device is sg13_lv, and nothing is trimmed.

1.1 Features
------------

The macro offers the following. Measured figures are from the CI run of
commit 640fbf4 (section 2).

* Four cascoded NMOS sinks and four cascoded PMOS sources, each carrying Iu.
* Iu of 0.25, 2.5 or 25 uA, or off, set by two static CMOS pins.
* Iu of 0.1, 1 or 10 times VREF/R, characterized at VREF = 0.2 V.
* 0.3 V of compliance from the pin's own rail on the 25 uA range (sinks
  172.5 mV extracted and sources 295 mV on the schematic, worst corner).
* Fixed IF/IR in every generator segment (25 on the 25 uA range, 33 on the
  others).
* Gain-boosted sink cascodes on the 25 uA range, at least 87.8 Mohm at
  mid-rail (extracted).
* 14.08 uA of supply current on the 2.5 uA range at tt, outputs excluded.
* Self-starting converter, 90% of the master current within 10.38 us of the
  start of a 10 us supply ramp (schematic).
* 1.08 to 1.32 V supply, -40 to 125 C.

1.2 Block diagram
-----------------

The diagram below shows the blocks and the bias lines between them.

::

              +--------+  IMST   +--------------+ feeds per range +-----------+ VGN,VCN x3 +------------+
   VREF ----->|  vtoi  |-------->| range_scaler |---------------->| nbias_gen |----------->| nsink_bank |--> ISNK[3:0]
              +--------+  2.5uA  |              |                 +-----------+            +------------+
                                 |              |                   VX_HI |            NH[3:0] |  ^ VCB[3:0]
                                 |              |                         v                    v  |
                                 |              |                    +--------------------------------+
                                 |              |      VGP_HI ------>| sink_boost x4 (25 uA range)    |
                                 |              |   (from pbias_gen) +--------------------------------+
                                 |              |---------------->+-----------+ VGP,VCP x3 +------------+
                                 +--------------+                 | pbias_gen |----------->| psrc_bank  |--> ISRC[3:0]
                                                                  +-----------+            +------------+
   RNG[1:0] -->[range_decoder]--> EN_LO EN_MID EN_HI and complements, to scaler, generators, banks and boosters

The blocks are listed below.

============== ===================================================================
Block          Function
============== ===================================================================
vtoi           two-stage Miller OTA and NMOS follower over rhigh, master mirror
range_scaler   decade mirror legs with gate switches, feeds for both generators
nbias_gen      NMOS Minch generator, one segment per range
pbias_gen      PMOS Minch generator, one segment per range
nsink_bank     four cascoded sinks, one segment per range in each
psrc_bank      four cascoded sources, one segment per range in each
sink_boost     folded-cascode booster for one 25 uA sink cascode (four placed)
range_decoder  RNG[1:0] to one-hot enables and complements, kit logic cells
============== ===================================================================

1.3 Pins
--------

The macro's pins are listed below in the order of the ``essmir`` subcircuit.

===== ======== ========= ====================================================
Order Pin      Direction Description
===== ======== ========= ====================================================
1     VDD      supply    1.08 to 1.32 V
2     VSS      supply    ground and substrate
3     VREF     input     0.2 V reference, PMOS gate of the converter's OTA
4     RNG0     input     range code, bit 0, CMOS, driven to a rail
5     RNG1     input     range code, bit 1, CMOS, driven to a rail
6     SCK      input     trim register clock, up to 10 MHz
7     SDI      input     trim register data, taken on the rising edge of SCK
8     CSB      input     trim register select, low while a frame shifts
9     RSTN     input     trim register reset, low sets every code to 16
10    SDO      output    trim register data out, launched on the falling edge
11-14 ISNK0-3  output    cascoded NMOS sinks, Iu each into the pin
15-18 ISRC0-3  output    cascoded PMOS sources, Iu each out of the pin
===== ======== ========= ====================================================

1.4 Range codes
---------------

The range code selects the unit current as listed below. Iu is the stated
multiple of VREF/R, which is 2.5 uA at VREF = 0.2 V and the nominal R of
80 kohm.

==== ==== ======= ============= ===================================================
RNG1 RNG0 Range   Iu            Active blocks
==== ==== ======= ============= ===================================================
0    0    low     0.1 VREF/R    0.25 uA segments
0    1    middle  VREF/R        2.5 uA segments
1    0    high    10 VREF/R     25 uA segments and the four sink boosters
1    1    off     none          no segment, boosters off, cascode gates held at VSS
==== ==== ======= ============= ===================================================

1.5 Application circuit
-----------------------

Each output biases one analog channel elsewhere on the chip. A sink pin
(ISNKn) is connected to a load that returns to the channel's positive supply,
typically the channel's diode-connected bias input, and draws Iu from it. A
source pin (ISRCn) drives Iu into a load that returns to VSS. The figure below
shows one of each.

::

            VDD                                 VDD
             |                                   |
      +------+-------+                    +------+-------+
      | channel bias |                    |   Essmir     |
      | input (load) |                    |   source n   |
      +------+-------+                    +------+-------+
             |                                   |
             +--- ISNKn, at least 0.3 V          +--- ISRCn, at most VDD - 0.3 V
             |    above VSS                      |
      +------+-------+                    +------+-------+
      |   Essmir     |                    | channel bias |
      |   sink n     |                    | input (load) |
      +------+-------+                    +------+-------+
             |                                   |
            VSS                                 VSS

An output holds its current within 1% of its mid-rail value while its pin
stays at least the compliance voltage away from the pin's own rail, which is
VSS for a sink and VDD for a source. The specification asks for 0.3 V on the
25 uA range and 0.25 V on the 0.25 uA range. The compliance is measured on all
four outputs of a bank swept together, and the worst output sets the figure.
The testbenches drive VREF from 0.2 V through 10 kohm and 1 pF and the range
pins through 1 kohm, and they hold every output inside its compliance range.
An output left open has not been simulated.

2. Electrical characteristics
=============================

2.1 Conditions
--------------

The analog rows are judged at the five corners listed below, which are those
of the specification. A row whose corner reads tt in section 2.2 is held at
tt alone.

======= === ======= =============== ==========================
Corner  MOS VDD (V) Temperature (C) Resistors, capacitors, HBT
======= === ======= =============== ==========================
tt      tt  1.20    27              typical
ss_cold ss  1.08    -40             wcs
ss_hot  ss  1.08    125             wcs
ff_hot  ff  1.32    125             bcs
ff_cold ff  1.32    -40             bcs
======= === ======= =============== ==========================

Figures in this section are from the CI run of commit 640fbf4 unless another
commit is named. That run executes ``signoff run`` on every configuration in
``signoff/``. The macro configuration ended SIGNOFF OPEN, with every failure
on the open list, and the configurations of the three drawn cells ended
SIGNOFF PASS. In every bench of
the macro, nbias_gen, nsink_bank and sink_boost are simulated from Magic's
capacitance-only extraction of their drawn layouts and the other blocks from
their schematics with estimated wire loads. The Netlist column says which of
these sets the worst figure. A row is marked extracted when a sink, the NMOS
generator or a booster sets it, and schematic when a source, the PMOS
generator, the scaler or the converter sets it. signoff words every row of
the macro configuration "on the schematic", because that configuration is of
kind models. Its run folders show the extracted cells in every macro bench.
For the function bench rows the output that sets the worst figure was read
from the bench's own waveform file in the same run. The quiescent row is
marked mixed because it sums the current of every block. The loop, startup
and startup_bound benches simulate the converter alone, loaded by the
scaler's reference diode.

2.2 Characteristics
-------------------

The table below gives every row of the specification, followed from
output_tracking on by the project's own rows and the rows of the drawn cells.
Limits in the first 24 rows are the specification's, and the later ones are
the project's. Stretch rows are printed and gate nothing.

============================= ========================================== ========== ============= ==== ========== ========== ======= ===============
Row                           Parameter                                  Limit      Worst         Unit Corner     Netlist    Run     Status
============================= ========================================== ========== ============= ==== ========== ========== ======= ===============
function_typ                  Output error at 0.3 V from rail, typical   max 1      0.574         %    tt         extracted  640fbf4 met
function                      Output error at 0.3 V from rail            max 1      1.078         %    ff_hot     extracted  640fbf4 missed
function_unit_typ             Unit current error at mid-rail, typical    max 5      2.69          %    tt         extracted  640fbf4 met
function_off                  Output current with code 11                max 2.5    3.80          nA   ff_hot     schematic  640fbf4 missed
range_ratio                   25 uA range over 0.25 uA range             97 to 103  97.41              ss_hot     schematic  640fbf4 met, stretch
sink_compliance_25u           Sink compliance, 25 uA                     max 300    172.5         mV   ff_hot     extracted  640fbf4 met
source_compliance_25u         Source compliance, 25 uA                   max 300    295           mV   ff_hot     schematic  640fbf4 met
sink_compliance_250n          Sink compliance, 0.25 uA                   max 250    292.5         mV   ff_hot     extracted  640fbf4 missed
source_compliance_250n        Source compliance, 0.25 uA                 max 250    232.5         mV   ff_hot     schematic  640fbf4 met
sink_rout                     Sink output resistance, 25 uA, mid-rail    min 5      87.8          Mohm ff_hot     extracted  640fbf4 met
sink_compliance_25u_stretch   Sink compliance at 0.25 V, 25 uA           max 250    172.5         mV   ff_hot     extracted  640fbf4 met, stretch
source_compliance_25u_stretch Source compliance at 0.25 V, 25 uA         max 250    295           mV   ff_hot     schematic  640fbf4 missed, stretch
sink_mismatch                 Sink mismatch sigma, 2.5 uA, 40 samples    max 1      0.667         %    tt         extracted  640fbf4 met
source_mismatch               Source mismatch sigma, 2.5 uA, 40 samples  max 1      0.390         %    tt         schematic  640fbf4 met
loop_phase_margin             V-to-I loop phase margin                   min 55     68.5          deg  ff_hot     schematic  640fbf4 met
boost_phase_margin            Sink booster loop phase margin             min 55     66.8          deg  ss_cold    extracted  640fbf4 met
startup                       Master current to 90%, 10 us supply ramp   max 20     10.38         us   ss_cold    schematic  640fbf4 met
quiescent                     Supply current less outputs, 2.5 uA        max 35     14.08         uA   tt         mixed      640fbf4 met
model_compliance              Model compliance against transistors       max 30     22.5          mV   ff_cold    model      91780f2 met
logic_bench                   Decoder bench failures                     max 0      0                  none       RTL, cells 640fbf4 met
logic_reset                   Unknown decoder outputs after power-up     max 0      0                  none       RTL, cells 640fbf4 met
flow_setup                    Decoder setup slack, 5% derate             min 0      5.10          ns   slow, fast routed     640fbf4 met
flow_hold                     Decoder hold slack, 5% derate              min 0      0.258         ns   slow, fast routed     640fbf4 met
flow_route                    Decoder detailed-route violations          max 0      0                  none       routed     640fbf4 met
output_tracking               Output against VREF/R of a replica rhigh   max 10     4.35          %    ff_hot     schematic  640fbf4 met
range_settling                Change over 50 us at the end of a dwell    max 0.1    0.000124      %    ss_cold    schematic  640fbf4 met
nbias_middle_node             NMOS generator middle node                 min 3.22   4.34          UT   ss_hot     extracted  640fbf4 met
pbias_middle_node             PMOS generator middle node                 min 3.22   3.74          UT   ss_hot     schematic  640fbf4 met
nbias_diode_saturation        NMOS generator M1 and M3 drain voltage     min 4      0.974         UT   ff_hot     extracted  640fbf4 missed
pbias_diode_saturation        PMOS generator M1 and M3 drain voltage     min 4      4.17          UT   ff_hot     schematic  640fbf4 met
startup_held                  VR to 90% from the held zero-current state max 20     5.50          us   ss_cold    schematic  640fbf4 met
startup_bound                 Injector current with VREF at 0 V          max 250    140.7         nA   ff_cold    schematic  640fbf4 met
startup_branch_off            Start-up branch current once running       max 100    19.3          nA   ff_hot     schematic  640fbf4 met
model_sink_mismatch           EKV model sink mismatch sigma, 2.5 uA      max 1      0.614         %    tt         model      91780f2 met, stretch
model_source_mismatch         EKV model source mismatch sigma, 2.5 uA    max 1      0.442         %    tt         model      91780f2 met, stretch
nbias_cell_middle_node        nbias_gen alone, 25 uA middle node         min 3.22   4.05          UT   ff_hot     extracted  640fbf4 met
nbias_gen_area                nbias_gen drawn area                       max 16000  14962         um2  none       layout     640fbf4 met
nsink_cell_off                nsink_bank alone, sink pin current, off    max 2.5    0.304         nA   ff_hot     extracted  640fbf4 met
nsink_trim_lsb_min            nsink_bank alone, smallest trim step       min 0.2    0.216         %    ss_cold    extracted  e231747 met
nsink_trim_lsb_max            nsink_bank alone, largest trim step        max 0.25   0.238         %    ff_hot     extracted  e231747 met
nsink_trim_dnl                nsink_bank alone, trim DNL                 max 0.5    0.295         LSB  ff_hot     extracted  e231747 met
nsink_bank_area               nsink_bank drawn area                      max 112000 96127         um2  none       layout     640fbf4 met
sink_boost_current            One booster, supply current, 25 uA         max 1      0.678         uA   ff_hot     extracted  640fbf4 met
sink_boost_area               sink_boost drawn area                      max 24000  23217         um2  none       layout     640fbf4 met
============================= ========================================== ========== ============= ==== ========== ========== ======= ===============

The output error is the change of an output's current between mid-rail and
0.3 V from its rail, worst over the eight outputs and the three ranges. A
compliance figure is the distance from the rail at which the worst of four
outputs first leaves a 1% band around its own mid-rail current, in steps of
2.5 mV. A mismatch sample is 100 (I0 - I3) / mean(I0 to I3) within one bank,
and the row bounds the sigma of 40 fixed-seed samples. The generator rows are
in thermal voltages on the lowest range. The decoder rows run the same
testbench on the RTL and on the kit-cell netlist in Icarus, and the flow rows
time the routed decoder at the flow's slow and fast corners.

2.3 Figures at each corner
--------------------------

The table below splits the main figures by bank and gives them at every corner
(640fbf4). The sink and source errors were read from the function bench's
waveform file of that run. Rows marked mixed take their worst over sinks and
sources.

=============================== ==== ===== ======= ====== ====== ======= =========
Parameter                       Unit tt    ss_cold ss_hot ff_hot ff_cold Netlist
=============================== ==== ===== ======= ====== ====== ======= =========
Sink error at 0.3 V from VSS    %    0.574 0.507   0.759  1.078  0.549   extracted
Source error at 0.3 V from VDD  %    0.530 0.493   0.508  0.937  0.743   schematic
Sink compliance, 25 uA          mV   117.5 90.0    150.0  172.5  97.5    extracted
Source compliance, 25 uA        mV   227.5 200.0   255.0  295.0  247.5   schematic
Sink compliance, 0.25 uA        mV   187.5 142.5   250.0  292.5  160.0   extracted
Source compliance, 0.25 uA      mV   147.5 112.5   215.0  232.5  125.0   schematic
Sink output resistance, 25 uA   Mohm 289.3 531.1   278.5  87.8   210.6   extracted
Range ratio, 25 uA over 0.25 uA      98.92 99.23   97.41  98.29  99.38   mixed
Output against replica VREF/R   %    2.66  1.01    3.86   4.35   3.13    mixed
V-to-I loop phase margin        deg  91.8  114.4   78.1   68.5   101.1   schematic
Sink booster loop phase margin  deg  71.8  66.8    71.3   76.1   73.1    extracted
=============================== ==== ===== ======= ====== ====== ======= =========

Two recorded runs outside CI add to these figures. The circuits and the
layout script are the same at both commits as at 640fbf4. ``make
mismatch-200`` on commit a4024ca gives a sigma of 0.602% for the sinks
(extracted) and 0.408% for the sources (schematic) over 200 samples. ``make
crossings`` on commit de005af runs the shortest bench of each block at ss_cold
with 1.32 V, ff_hot with 1.08 V, ff_cold with 1.08 V, and ss at 125 C with bcs
passives, with the drawn cells extracted. The function row is met at all four
(0.887% at worst). The rows missed there are function_off,
sink_compliance_250n and nbias_diode_saturation, at ff_hot with 1.08 V and at
ss at 125 C with bcs passives, which are rows already open at the corners.
The stretch row source_compliance_25u_stretch is also missed at those two
crossings, and function_unit_typ, which is held at tt alone, is printed there
as missed (16.4 to 72.8%).

2.4 Rows not met
----------------

The rows below are not met in the run of 640fbf4. Each stands on the open
list of the macro configuration with its reason, and each limit is the
specification's unless marked as the project's. The first four are listed
there as out of reach in this architecture after three recorded attempts,
which the Essmir design notes give in the sections named.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Row
     - Figure (640fbf4)
     - Reason
   * - function
     - 1.078% at ff_hot (limit 1%), 0.507 to 0.759% at the other corners,
       extracted
     - The 0.25 uA and 2.5 uA sinks lose 1.078% and 1.041% at 0.3 V at
       ff_hot (read from the function bench's waveform file), from the drain
       conductance of their bottom devices at IC 2 and 125 C. Attempts in
       the design notes, sections 13 and 14.
   * - function_off
     - 3.80 nA at ff_hot and 2.62 nA at ss_hot (limit 2.5 nA), schematic
     - Drain junction leakage of the three idle PMOS cascodes on each source
       pin at 125 C. The 25 uA source cascode's width is set by its knee,
       and a narrower one costs source compliance. Design notes, section 18.
   * - sink_compliance_250n
     - 292.5 mV at ff_hot (limit 250 mV), met at the other corners with
       250 mV at ss_hot, extracted
     - The middle node plus the cascode's saturation voltage, and the drain
       conductance of the bottom device. Design notes,
       section 13.
   * - nbias_diode_saturation
     - 0.974 UT at ff_hot and 1.64 UT at ss_hot (project limit 4 UT),
       extracted
     - M1 of the generator is diode connected, and its drain voltage stays
       near 1 UT when the NMOS threshold is near 0.12 V. The middle node
       stays at 4.34 UT or more, so the bottom device ratio holds. Design
       notes, section 15.
   * - source_compliance_25u_stretch
     - 295 mV at ff_hot (stretch limit 250 mV), schematic
     - Stretch row, gates nothing. The binding 300 mV row is met.

3. Typical curves
=================

The curves below are drawn by ``make datasheet`` (``doc/plots/make_plots.py``),
which reruns every testbench that it plots. In every run nbias_gen,
nsink_bank and sink_boost are simulated from their extracted layouts and the
other blocks from their schematics. The current curves give each output's
current against its own mid-rail value, with the 1% band of the compliance
rows.

.. image:: plots/compliance_25u_sink.png

Sink current against pin voltage on the 25 uA range, four outputs at the five
corners, from the compliance_25u testbench.

.. image:: plots/compliance_25u_source.png

Source current against the pin's distance from VDD on the 25 uA range, from
the compliance_25u testbench.

.. image:: plots/compliance_250n_sink.png

Sink current against pin voltage on the 0.25 uA range, from the
compliance_250n testbench. The ff_hot curve leaves the band at 292.5 mV
(row sink_compliance_250n, not met).

.. image:: plots/compliance_250n_source.png

Source current against the pin's distance from VDD on the 0.25 uA range, from
the compliance_250n testbench.

.. image:: plots/rout_25u_sink.png

Sink output resistance against pin voltage on the 25 uA range, from the slope
of the compliance_25u sweep over 50 mV.

.. image:: plots/temperature_2u5.png

Unit current on the 2.5 uA range from -40 to 125 C at tt, the mean of the four
sinks and of the four sources, with VREF/R of a replica rhigh beside it, from
the temperature testbench of ``doc/plots/datasheet.toml``.

.. image:: plots/mismatch_2u5.png

Output 0 less output 3 over the bank's mean current on the 2.5 uA range at tt,
for the 200 fixed-seed samples of the mismatch testbench.

.. image:: plots/loop_vtoi.png

Gain and phase of the V-to-I loop, broken at the follower gate, at the five
corners, from the loop testbench.

.. image:: plots/loop_boost.png

Gain and phase of the sink booster loop, broken at booster 0 with its pin at
mid-rail and at 0.3 V from VSS, at the five corners, from the boost testbench.

.. image:: plots/startup.png

Supply and master current (the current of the scaler's reference diode)
during and after a 10 us supply ramp at the five corners, from the startup
testbench.

4. Usage notes
==============

4.1 Range pins
--------------

RNG0 and RNG1 are CMOS inputs. Each drives the inputs of the decoder's kit
logic cells directly, with no pull-up, pull-down or hysteresis in the macro.
Both pins must be driven to VDD or VSS whenever VDD is up. A pin held near
mid-rail turns on both transistors of the gates it drives and draws crowbar
current from VDD, while every output stays off. The table below gives the
supply current with both pins driven through 1 kohm and every output at
mid-rail, from the rng_midrail testbench that ``make datasheet`` runs. The
same figures, with the commit of their run, are written to
``doc/plots/usage_figures.txt``. The supply current includes the current of
the four source outputs, which is 1.02 uA (tt) and 1.75 uA (ff_hot) on code 00
and below 0.02 uA otherwise.

=============== ==== ================ ====================
Range pins      Code tt supply (uA)   ff_hot supply (uA)
=============== ==== ================ ====================
both at VDD/2   none 96.96            368.03
both at VSS     00   14.05            31.78
both at VDD     11   12.84            29.88
=============== ==== ================ ====================

The pins are meant to be static. The function testbench still changes the
code during operation, with the range pins driven through 1 kohm. It takes
its first reading 80 us after a change to code 10 and 450 us after a change
to code 00, and the row range_settling bounds the change over the next 50 us
to 0.000124% (ss_cold, 640fbf4).

4.2 Reference input
-------------------

VREF is the gate of a PMOS input device of the converter's OTA and draws no
DC current. The converter's loop forces VREF across the rhigh resistor R of
80 kohm, so the master current is VREF/R and the unit current is 0.1, 1 or 10
times VREF/R for codes 00, 01 and 10. The row output_tracking compares every
output at mid-rail with VREF/R of a replica rhigh at the same corner and finds
at most 4.35% (ff_hot, 640fbf4, a 0.25 uA source on its schematic).

Every testbench runs with VREF at 0.2 V, so the converter's headroom, loop
gain and phase margin are known at that point alone. Because the OTA tail
and second stage mirror the master current (Essmir architecture, section 5),
the converter's own bias falls with VREF. No run has swept VREF between 0 and
0.2 V, and no output figure below 0.2 V is given.

The one point below 0.2 V that has been run is VREF held at 0 V, in the
startup_bound testbench of the converter. There the master PMOS diode still
carries the injector's drain current, at most 140.7 nA (ff_cold), and the
follower's own leakage, at most 351.2 nA (ff_hot), both on the schematic in
the run of 640fbf4. IMST mirrors that diode, so VREF = 0 V does not turn the
outputs off. The output current at VREF = 0 V has not been simulated at the
macro level. Code 11 is the off state.

4.3 Off code
------------

Code 11 selects no range. Every scaler leg gate is tied to its rail, the
generator gate lines are clamped, and each output segment has its middle node
lifted to the opposite rail, so its cascode is reverse biased against the
pin. The boosters are off and hold their cascode gates at VSS. The converter
and the scaler's references have no enable and keep running. Their supply
current with code 11 has not been measured.

The output current with code 11 is listed below (640fbf4). The macro columns
were read from the function bench's waveform file, with sources on their
schematic and sinks extracted, and the last column is the nsink_cell row of
the sink bank's own configuration.

======= ================ ============== =====================
Corner  Source pins (nA) Sink pins (nA) nsink_bank alone (nA)
======= ================ ============== =====================
tt      0.0122           0.0120         0.0120
ss_cold 0.0015           0.0009         0.0009
ss_hot  2.62             0.067          0.065
ff_hot  3.80             0.421          0.304
ff_cold 0.0286           0.0322         0.0322
======= ================ ============== =====================

The code 11 row reads every pin at mid-rail and at 0.3 V from its own rail.
The source pins' leakage rises as a pin moves towards VSS, and a sink pin held
near VSS passes current out of the pin.

The row function_off is not met. The source pins carry 3.80 nA at ff_hot and
2.62 nA at ss_hot against the specification's 2.5 nA. The current is drain
junction leakage of the three idle PMOS cascodes on each source pin, and it
falls as the pin approaches VDD. After three recorded attempts (Essmir design
notes, section 18) the row stays open as out of reach in this architecture.
The sink pins meet the limit at every corner.

4.4 Absolute accuracy
---------------------

The unit current is not trimmed, and its absolute value follows the rhigh
resistor of the converter. The specification holds the absolute error at tt
alone (row function_unit_typ, 2.69% against 5%). The function bench prints
the same figure (unit_err_pct) at every corner, and the table below gives it
with the current of a replica rhigh at 0.2 V and the range of the 24 mid-rail
readings (eight outputs on three ranges), both as multiples of nominal read
from the bench's waveform file. All are from the run of 640fbf4, with sinks
extracted and sources on their schematic.

======= ============== =================== ================ ===================
Corner  Replica VREF/R Outputs at mid-rail unit_err_pct (%) output_tracking (%)
======= ============== =================== ================ ===================
tt      1.000          1.012 to 1.027      2.69             2.66
ss_cold 0.688          0.681 to 0.689      31.9             1.01
ss_hot  1.008          1.012 to 1.047      4.66             3.86
ff_hot  1.676          1.715 to 1.749      74.9             4.35
ff_cold 1.145          1.169 to 1.181      18.1             3.13
======= ============== =================== ================ ===================

Over the five corners the unit current spans 0.68 to 1.75 times nominal. The
resistor alone spans 0.69 to 1.68 times, and the mirrors add at most 4.35%
(output_tracking). At the crossings of section 2.3 the function bench prints
16.4 to 72.8% (de005af), inside this span.

4.5 Power-up
------------

Essmir has no enable or power-good output, and the converter starts by
itself. The testbenches apply VREF and the range code from the start of a
10 us supply ramp. The start-up figures are listed below from the run of
640fbf4. They all describe the converter, which is on its schematic. The
held-state testbench runs the whole macro with the drawn cells extracted, and
the others run the converter alone.

======= ============== ==================== ============= ===================== ===================
Corner  From ramp (us) From held state (us) Injector (nA) Follower leakage (nA) Branch running (nA)
======= ============== ==================== ============= ===================== ===================
tt      5.64           0.87                 68.96         10.8                  0.98
ss_cold 10.38          5.50                 1.96          4.65                  0.0039
ss_hot  6.36           0.69                 26.10         61.2                  0.43
ff_hot  4.89           0.17                 49.84         351.2                 19.3
ff_cold 5.44           0.59                 140.70        3.52                  8.56
======= ============== ==================== ============= ===================== ===================

The time from the ramp is the row startup, measured from the start of the
ramp to the first time VR reaches 0.9 VREF (limit 20 us). From a 10 us ramp
the converter starts without help from its injector (Essmir design notes,
section 10), so the row startup_held also starts it from the zero-current
state. That testbench clamps the follower gate low and the master gate high
at full supply for 5 us and then releases them, and the time is counted from
the release.

The injector is a 0.15/160 um NMOS that pulls the master PMOS gate down while
the follower gate is low and is cut off once the gate rises. With VREF held at
0 V its drain current is held below 250 nA, one tenth of the master current,
by the project's row startup_bound, and the follower's leakage is printed
beside it. Once the converter runs, the start-up branch draws at most 19.3 nA
(row startup_branch_off, project limit 100 nA).

The function testbench reads the outputs on code 01 from 100 us after the
start of the ramp, and the row range_settling covers that reading as well.
VREF applied after the supply, and a change from code 11 to a range, have
not been simulated.

5. Layout
=========

The NMOS generator, the sink bank and the sink booster are drawn from the
kit's PCells by one script, one PCell per one-finger unit. Units of the same
size share a row in common-centroid order with a dummy at each row end, and
each row lies between substrate or well tie strips (Essmir architecture,
section 6). The three cells are listed below with the figures of their own
configurations in the run of 640fbf4. The area is the bounding box of each
cell.

========== =============================== ========== =========== ========== ==================== ===========
Cell       Contents                        Area (um2) Limit (um2) DRC errors LVS match            Wiring (fF)
========== =============================== ========== =========== ========== ==================== ===========
nbias_gen  NMOS generator, three segments  14962      16000       none       15 devices, 11 ports 569.1
nsink_bank Four sinks, three segments each 96127      112000      none       36 devices, 22 ports 7077
sink_boost One booster (four placed)       23217      24000       none       17 devices, 7 ports  355.5
========== =============================== ========== =========== ========== ==================== ===========

The project's own KLayout rules (LU.b tie distance and wide-metal spacing)
found no marker in any of the three cells in the same CI run. The planted
layout fault track_pitch_halved is caught by LVS of nsink_bank. The shifts
that extraction brings to the sink rows are compared in the Essmir design
notes, section 19.

The converter (ota and vtoi_stage, with its rhigh resistors and cmim
capacitor), the range scaler, the PMOS generator, the source bank and the
macro's top level are not drawn and are simulated from schematics with
estimated wire loads. The decoder is mapped to 16 kit cells (185.1 um2 of
cell area in the synthesis report of the CI build of 640fbf4) and routed on
its own by the kit's OpenROAD flow. The macro benches simulate its kit-cell
netlist, not the routed block. No layout of the whole macro exists, and no
total area is given.

.. image:: plots/layout_nbias_gen.png

Drawn nbias_gen, plotted by ``make layout-plots``.

.. image:: plots/layout_nsink_bank.png

Drawn nsink_bank, plotted by ``make layout-plots``.

.. image:: plots/layout_sink_boost.png

Drawn sink_boost, plotted by ``make layout-plots``.

6. Error model
==============

The error model (``model/essmir_model.py``) predicts each output's current
against its pin voltage from the EKV equations, with parameters taken from
block simulations at the same corner. It is compared with the transistors on
the compliance voltage, the main figure of the specification that it
predicts, and it also gives the mismatch spread and the current noise. Its
command bench (``model/model_bench.py``, bench ``model`` of the macro
configuration) runs everything at each corner, so nothing is carried between
runs.

6.1 Equations
-------------

The device equations follow Minch, "A Low-Voltage MOS Cascode Bias Circuit
for All Current Levels" (slides "Simple EKV MOS Transistor Model" and
"Low-Voltage Cascode Bias Circuit", slides 4 to 24 of the conversion).
Voltages are taken from each device's own rail, so the same equations serve
the sinks and the sources. Each equation is one function of the model, listed
below.

=========================== ===========================================================================
Function                    Equation
=========================== ===========================================================================
forward_current             I_F = (W/L) Is F((VP - VS)/UT), with F(v) = log^2(1 + e^(v/2))
reverse_current             I_R = (W/L) Is F((VP - VD)/UT)
pinch_off_voltage           VP = kappa (VG - VT0)
length_modulation           1 + (V1/VA) log(1 + VDS/V1)
drain_current               I = (I_F - I_R) times the length modulation
inversion_coefficient       IC = I_F / ((W/L) Is)
saturation_voltage          VDSsat = 2 UT log((e^sqrt(IC) - 1)/(e^sqrt(IC/A) - 1)), where I_F/I_R = A
generator_ratio             I_F2/I_R2 = 1 + m(1 + n)
generator_middle_node       I_R2 = I_F1/m and I_F2 - I_R2 = I1 + Ib, solved for VP and V
generator_bias              cascode VP from M3 (three units) carrying Ib with its source at V
booster_transfer            booster transfer at the pin, linear between the two nearest swept pin levels
booster_output              VCB read from that transfer at VN - V, which holds Voff, A and the ceiling
stack_current               bottom (three units and the partial unit, with the trim cells of the code
                            beside it) and cascode (c units) carry the same current at VN
idle_leakage                pin current of the idle segments, added to the stack current
compliance                  largest distance from the rail at which I leaves 1% of its mid-rail value
                            (the compliance testbenches' own measure, so both sides read alike)
current_mismatch_sigma      sqrt((gm/I AVT)^2 + Abeta^2) / sqrt(W L) of the bottom device
output_sigma                the fixed units, the partial unit and the trim cells switched on, each
                            weighted by its share of the output current
output_pair_sigma           sqrt(2) times output_sigma at code 16, for the difference of two outputs
                            over their mean
output_noise_density        S_out = (k + k^2) S_unit
trim_line                   VP of the trim line, where the replica of 27 cells, diode connected,
                            carries the trim feed
trim_step                   one unit and one cell at the generator's V, and the output at every code
code_currents               I(T) = I_fixed + I_cell sum of 2^b (1 + e_b) over the bits b set in T
trim_cell_sigma             current_mismatch_sigma of one trim cell
feed_leg_sigma              current_mismatch_sigma of the scaler leg that feeds the trim line
step_sigma                  sqrt(s_cell^2/27 + s_feed^2 + (s_cell^2/31 + s_out^2)/n), the mean step of
                            n outputs of a bank
midscale_dnl_sigma          s_cell sqrt(31), the step from code 15 to 16
trimmed_spread              seeded Monte Carlo of a bank trimmed to its own mean at code 16
out_of_span_share           Gaussian tails of an output about its bank mean beyond 16.5 and 15.5 steps
=========================== ===========================================================================

M1 of each generator is taken as saturated, so its reverse current is left
out. The output's bottom device shares the generator's gate line, so it has
the same VP as M2. Every output segment is regulated: its cascode gate is
driven by the pin's booster, and its VP follows the booster's output through
the cascode's own slope factor and threshold. The booster's transfer is taken
with the cascode in place, because at 125 C the cascode's gate current loads
the booster output (16 nA at 0.9 V on the 25 uA sink at ff_hot) and lowers
its gain near the knee. While the source bank has no booster in the design
(no ``xschem/source_boost.cir``), the sources are modelled as plain cascodes
that share VP with the generator's M3.

6.2 Parameters
--------------

Every parameter comes from ngspice runs that the command bench makes at the
corner, through the corner's model header and the configuration's cells, so
the drawn cells are simulated as extracted. The runs are listed below.

============================= =================================================== ==========================================
Parameter                     Simulation                                          Fit
============================= =================================================== ==========================================
feeds I1 and Ib per segment   converter, scaler and both generators, transient    read after a 10 us supply ramp
                              from a supply ramp, one run per range
Is, IC, VA, V1 of each unit   one unit, gate from a diode copy at the generator's least squares of log I over VDS 5 mV to
                              unit current, drain swept, source at the middle     0.55 V
                              node for the cascode units
kappa, VT0 of each unit       one unit, gate swept, drain 0.5 V above its source  least squares of log I from 0.1 to 10
                                                                                  times the unit current (40 times for the
                                                                                  booster's cascode)
booster transfer              one booster on the selected range (25 and 0.25 uA), transfer tabulated against VN - VX at
                              bias line at the scaler's level, driving its        each pin level; Voff where VCB crosses
                              segment's cascode with the drain at the pin, input  the gate the cascode needs, A the slope
                              swept from VX at seven pin levels to mid-rail       there and the ceiling, at mid-rail
trim feed per segment         the bias-core run above, each trim feed held at its read after the supply ramp
                              range's generator gate
Is, IC, kappa, VT0 of a trim  one cell at the trim feed over 28, and the feed     as the units above
cell and of its feed leg      leg at the trim feed, each as the units above
trim cell and feed leg sizes  none: output 0 of each bank and the feed legs of    every bit must be 2^b cells of one size
                              the range scaler, read from their device lists
idle leakage                  both banks with every segment idle, pins swept      tabulated against pin voltage
unit noise                    .noise of the 2.5 uA bottom unit at its bias        density at 1 kHz
AVT, Abeta                    the kit's mismatch library                          read as written
============================= =================================================== ==========================================

The design's own ratios (m, k, c, the fixed units, the unit and partial-unit
sizes and which segments are boosted) are written in the model, and a unit test
holds them equal to the circuits. The trim cells and their feed legs are read
from the device lists at each run.
A slip in a circuit therefore shows as a disagreement between the model and
the transistors.

6.3 Agreement with the transistors
----------------------------------

The command bench runs the compliance sweeps of the whole macro (the
compliance_25u and compliance_250n testbenches) at the same corner and
compares their worst output with the model. The table below gives both, in mV,
from ``signoff sim signoff/essmir.toml model --schematic`` at each corner on the
trimmed banks with every code at 16, every block simulated from its schematic.
The row model_compliance bounds the largest difference at 30 mV.

======= ============= ============= =============== =============== ===========
Corner  Sink 25 uA    Source 25 uA  Sink 0.25 uA    Source 0.25 uA  Largest
        model / tran. model / tran. model / tran.   model / tran.   difference
======= ============= ============= =============== =============== ===========
tt      127.5 / 132.5 142.5 / 140   115 / 120       97.5 / 95       5
ss_cold not run       not run       not run         not run         not run
ss_hot  185 / 185     187.5 / 192.5 160 / 157.5     127.5 / 125     5
ff_hot  237.5 / 230   200 / 205     182.5 / 177.5   135 / 132.5     7.5
ff_cold 105 / 110     110 / 120     92.5 / 100      80 / 77.5       10
======= ============= ============= =============== =============== ===========

At ss_cold the 25 uA compliance sweep of the trimmed banks fails gmin and
source stepping at its sweep points, and each point falls back to a transient
operating point, so the sweep did not finish in 25 minutes, in the model bench
and in the compliance_25u testbench alike. That corner has no figure yet. The earlier record with the drawn cells extracted (commit 91780f2,
before the trim) agreed within 22.5 mV at every corner, worst at ff_cold on
the 25 uA source, where the fit of the 0.5 um PMOS cascode is least good. The
design notes 21 to 23 give the misses of the first cuts of the model and
their fixes.

.. image:: plots/model_iv.png

Mean output current of the four sinks and of the four sources against their
mid-rail value, transistors and model, at the five corners, from the model
bench (drawn by ``make datasheet``).

6.4 Mismatch and noise
----------------------

The model's mismatch sigma is that of the difference of two outputs over
their mean, as the mismatch testbench measures it, from the fixed units, the
partial unit and the sixteen trim cells of code 16 alone. The table below sets it beside the transistor runs at tt on the 2.5 uA
range.

====== =========== ============================= ================================
Bank   Model (%)   Transistors, 40 samples (%)   Transistors, 200 samples (%)
====== =========== ============================= ================================
Sinks  0.605       0.667 (640fbf4, extracted)    0.602 (a4024ca, extracted)
Source 0.434       0.390 (640fbf4, schematic)    0.408 (a4024ca, schematic)
====== =========== ============================= ================================

The output current noise is an estimate from ``.noise``, because ngspice has
no noise in transient. It is the drain current noise of one 2.5 uA bottom
unit at its bias, times k for the output's own bottom device and k^2 for the
generator's M2 mirrored into it (k = 4). The feed noise of the scaler and the
cascodes' noise are left out. At 1 kHz on the 2.5 uA range it is 3.8 pA/rtHz
for a sink and 6.6 pA/rtHz for a source at tt, and 3.2 to 4.8 and 5.4 to
9.0 pA/rtHz over the five corners (model bench, 91780f2).

6.5 Fine trim
-------------

Each output's 5-bit code switches 2^b trim cells beside the fixed bottom of
every segment, on a trim line that a replica of 27 cells sets from one scaler
unit, so a cell carries about Iu/432 and code 16 gives the untrimmed output.
A cell sits at the segment's middle node, a few UT above its source, while the
replica is a diode, so the model's step is about 4% below Iu/432. The model
treats the follower-driven 0.25 uA replicas as diodes too. The model
gives each bank's step and its spread over samples, the mid-scale DNL, the
span and the spread left after each output is trimmed to its bank mean.

The trim search (``model/trim_search.py``, bench ``trim_search``) runs one
seeded sample at a time on the 2.5 uA range with the outputs at mid-rail. A
first run reads every output at codes 16, 0 and 31 in one ramped transient
and picks the code nearest its bank mean at 16. A second run reads that code
and both neighbours and keeps the nearest, after reading code 16 again to
prove that it sees the same draw. A sample prints each bank's difference of
outputs 0 and 3 over its mean, trimmed and untrimmed, its mean step, the
chosen codes and the number of outputs left at an end of the span more than
half a step from the mean.

The table below sets the model beside the trim search at tt on the 2.5 uA
range. The search figures are the sigma over 40 samples (mean for the step),
with every block simulated from its schematic.

=========================================== ================ ===============
Figure                                      Sinks            Sources
                                            model / search   model / search
=========================================== ================ ===============
Untrimmed output-to-output sigma (%)        0.605 / 0.539    0.434 / 0.432
Step (% of Iu)                              0.213 / 0.218    0.216 / 0.215
Spread of the bank's mean step (% of Iu)    0.0030 / 0.0034  0.0082 / 0.0089
Mid-scale DNL sigma (steps)                 0.095            0.072
Span at codes 0 and 31 (%)                  -3.42, +3.20     -3.45, +3.24
Trimmed output-to-output sigma (%)          0.089 / 0.093    0.089 / 0.079
Outputs out of span, 40 samples             0 / 0            0 / 0
=========================================== ================ ===============

The trimmed spread is set by the step: a bank trimmed to its mean with ideal
cells leaves each output within half a step, so the pair has a sigma of
LSB/sqrt(6), 0.087%. The rows trim_sink_sigma and trim_source_sigma bound it at
0.15%, and trim_out_of_span holds every sample inside the span. The model puts
the share of samples out of span below 1e-12 at tt, ss_hot, ff_hot and
ff_cold, because the span is more than seven sigma of an output about its
bank mean.

6.6 Planted fault
-----------------

The planted circuit fault ``tests/faults/generator_m1_units.patch`` draws M1H
of the NMOS generator with 60 units where 6 were meant, so IF/IR of M2H
becomes 241 instead of 25. VX_HI rises from 118.5 to 178.2 mV at tt, and the
boosted sinks follow it, so their compliance rises to 172.5 mV at tt and
215 mV at ff_hot. That is still inside the specification's 300 mV, so the
sink rows pass. The model, which holds m = 6, stays at 107.5 and 162.5 mV,
and model_compliance fails with 52.5 to 65 mV at tt, ss_cold and ff_hot
(signoff sim on a patched copy of 91780f2). A wrong M1 count on a plain
cascode is not found this way. With M1L of the PMOS generator at 1 or 60
units instead of 6, the 0.25 uA source compliance moved by 2.5 to 15 mV in
the same trial, because the Minch generator keeps the output at a fixed
IF/IR whatever V is.

7. Fine trim
============

7.1 Trim codes
--------------

Every output has a 5-bit code T that adds 2^b trim cells to the fixed bottom
of each of its three segments for every bit b that is set. The fixed bottom
is three units and a partial unit, so code 16 gives the untrimmed four units
and the output is about Iu (1 + (T - 16) LSB). RSTN sets every code to 16. A
code found on one range trims that range only, because each range has its
own segments and its own mismatch; a change of range keeps the code, and the
other ranges keep their untrimmed spread.

The table below gives the code's effect at a step of 0.223% of Iu, near the
step that the trim bench reads.

==== ========================= ===========================
T    Output against code 16    Bits set
==== ========================= ===========================
0    -3.57%                    none
8    -1.79%                    3
15   -0.22%                    3, 2, 1, 0
16   0                         4
17   +0.22%                    4, 0
24   +1.79%                    4, 3
31   +3.35%                    every bit
==== ========================= ===========================

7.2 Trim characteristics
------------------------

The trim cells of each range sit on a trim line of their own, which a
replica of 27 cells sets from one scaler unit, and every cell is switched in
its source. The step is therefore Iu/432 by construction, less 3 to 6%
because a cell works at the middle node's few thermal voltages of VDS while
the replica works at its own VGS or above. The table below lists the worst figures over the eight outputs and three
ranges from the trim bench (``benches/trim_dac.sp``, signoff sim
signoff/essmir.toml trim_dac boost at every corner on commit 4d89201,
nsink_bank from its extracted layout and the other blocks from their
schematics). The bench of that run held codes 16, 0, the five single bits,
16 again and 31, each for 60 us on the 0.25 and 2.5 uA ranges and 30 us on
the 25 uA range, and took the other codes from the bit weights; the bench
now holds code 0 for two dwells in place of the first code 16 and the step
from it (design note 49).
Rows missed are in ``signoff/pending``.

============ ============== ================ ========= ========= ===========
Corner       Step (% Iu)    Code 16 against  DNL       INL       Leakage at
                            untrimmed (%)    (LSB)     (LSB)     code 0 (%)
============ ============== ================ ========= ========= ===========
Limit        0.2 to 0.25    0.25             0.5       1         0.25
tt           0.217 - 0.226  0.156            0.22      0.13      0.005
ss_cold      0.207 - 0.221  0.298            0.25      0.14      0.005
ss_hot       0.221 - 0.225  0.339            0.26      0.14      0.33
ff_hot       0.220 - 0.234  0.292            0.25      0.23      0.126
ff_cold      0.214 - 0.227  0.153            0.19      0.11      0.007
============ ============== ================ ========= ========= ===========

The leakage row is held at ff_hot; the 0.33% at ss_hot is on the 0.25 uA
sources and is listed in ``signoff/pending``. Code 16 misses its row at
ss_cold on the 25 uA sinks, whose cells sit at the middle node while the
replica sits at its own VGS (design note 45), and at ss_hot and ff_hot on
the 0.25 uA sources, by their off-cell leakage. The largest DNL, 0.22 to
0.26 LSB, is on the 2.5 uA sources at every corner. Read 20 us after each
step, as an earlier bench did, the 2.5 uA sinks gave 0.66 LSB at ss_hot,
because a trim line recovers from one scaler unit after cells turn on
(design note 48). Over four seeded mismatch samples at tt the worst DNL is
0.29 LSB and the worst INL 0.19 LSB.

The sink bank alone on ideal lines (``benches/nsink_trim.sp``, signoff run
signoff/nsink_bank.toml on commit e231747, extracted) steps by 0.216 to
0.238% of its output on the 2.5 uA range with a DNL of at most 0.30 LSB
(ff_hot); the planted trim fault is judged there.

Compliance at codes 0 and 31 is 232.5 mV (25 uA sinks), 207.5 mV (25 uA
sources), 177.5 mV (0.25 uA sinks) and 132.5 mV (0.25 uA sources) at
ff_hot, the worst of ff_hot and ss_hot (``benches/compliance_trim.sp``,
schematic), the same as at code 16. The booster loops on the 0.25 uA range,
whose margin is the least at code 16, keep 74.0 to 82.9 deg (sinks) and
81.1 to 84.3 deg (sources) at codes 0 and 31 over the five corners, within
0.3 deg of their margin at code 16 (loop bench, the same run). The trimmed
spread after a trim search is given in section 6.5.

7.3 Serial interface
--------------------

The register holds 40 bits, 5 for each output, output 0 (ISNK0) first and
the most significant bit first, then ISNK1 to ISNK3 and ISRC0 to ISRC3. SDI
is taken on the rising edge of SCK while CSB is low. CSB falling hands the
live codes to the shift register, so SDO reads back what the switches hold,
and CSB rising copies the shift register to the trim latches, so a code
never changes while it shifts. SDO leaves on the falling edge of SCK, so
macros can be chained SDO to SDI on one SCK with half a period of hold
margin. RSTN low sets every latch and shift stage to 16 at once; the macro
must power up with RSTN held low.

The sequence of one write is drawn below.

::

          ____                                                  ________
    CSB       \________________________________________________/
                   __    __    __          __    __
    SCK   ________/  \__/  \__/  \__ ... __/  \__/  \________________
              _____ _____ _____ _     _ _____ _____
    SDI   XXXX_b39_X_b38_X_b37_X_ ... _X__b1_X__b0_XXXXXXXXXXXXXXXXXXX
                 ^     ^     ^             ^     ^
                 SDI taken on each rising edge
               _____ _____ _____     _____ _____
    SDO   XXXX_r39_X_r38_X_r37_ ... _X__r1_X__r0_XXX   (readback, falling edges)

    b39 is bit 4 of ISNK0, b0 is bit 0 of ISRC3; r is the code held before CSB fell.

The register is placed and routed with the range decoder by the stock flow at
10 MHz on SCK, with setup and hold slack of at least 0 at the slow and fast
corners and a 5% derate (rows flow_setup and flow_hold), and its testbench
runs on the RTL and the kit-cell netlist (rows trim_logic_bench and
trim_logic_reset). The bench that runs its kit-cell netlist at transistor
level beside the macro does not finish yet (design note 40).
