=====================
Essmir design review
=====================

1. Findings
===========

The plan was reviewed before design work by reading and arithmetic, and again
later from the specification and the plan alone. Each finding below gives its
failing case, its severity, the fix taken, and the test or run that covers it.
No limit was eased. Findings 6 and 7 changed the architecture, and the segmented
design that resulted was reviewed again in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sink output resistance on the 25 uA range at ff_hot, where bcs rhigh
       at 125 C gives 41.9 uA, falls to about 3 Mohm if sized at ss_hot.
     - high
     - Budget taken at ff_hot and 41.9 uA, m = 6 (IF/IR = 25) taken from the
       start. The kit's NMOS gain of 30 to 90 keeps the plain cascode at
       1.2 to 2.7 Mohm, so a gain-boosted cascode is still needed.
     - Row sink_rout at all five corners (met, 87.8 Mohm at ff_hot with the
       booster of finding 8), the crossing at ff, 125 C, 1.08 V in
       runs/crossings.md (79.2 Mohm), and the unit-device drain sweeps of
       the error model at every corner.
   * - 2
     - Sink mismatch at tt on the 2.5 uA range with a 160 um2 bottom device
       gives a sigma of 1.15 to 1.47%.
     - high
     - W/L from compliance, area from matching. The 2.5 uA sink bottom
       device is 256 um2 (four 6.4u/10u units) and the source bottom device
       123 um2 per output.
     - Rows sink_mismatch and source_mismatch (40 samples), and the
       recorded 200-sample run of ``make mismatch-200`` (0.68% and 0.45% with
       every output regulated, sink side extracted, runs/mismatch_200.md).
   * - 3
     - At ss_cold the converter could stay at zero current, or the start-up
       branch could stay on, and every relative row would still pass.
     - high
     - t90 is the first time VR reaches 0.9 VREF, with a failing figure when
       it never does. Project rows compare the outputs with VREF/R of a
       replica rhigh and bound the start-up branch current.
     - Rows startup, output_tracking, startup_branch_off and startup_held
       (start from the clamped zero-current state) at all five corners, and
       the planted fault startup_stuck_on.
   * - 4
     - Entering the 0.25 uA range from code 11 at ss_cold, the bias lines
       recharge from Iu/16 and settle in up to 1 ms.
     - medium
     - The function bench dwells 0.5 ms in the 0.25 uA range and compares two
       readings 50 us apart. Segmenting by range shrank the 0.25 uA gate load
       to about 1 pF, so the lines settle in tens of microseconds.
     - Row range_settling at all five corners (worst 0.00013%).
   * - 5
     - Sink and source compliance at ss, 125 C with bcs rhigh (41.9 uA on
       slow transistors) reads about 12 mV above ff_hot.
     - medium
     - Compliance budget of 270 mV at 41.9 uA.
     - make crossings (runs/crossings.md, de005af). At ss, 125 C with bcs
       passives the 25 uA rows read 172.5 mV (sink) and 292.5 mV (source),
       met. The 0.25 uA sink reads 260 mV there, missed as at ff_hot and
       listed.
   * - 6
     - On the 0.25 uA range at ff_hot, one device sized for IC 3 at 41.9 uA
       sits at IC 0.03, M1 of the generator loses saturation and IF/IR falls
       from 17 to about 5, so the outputs read about 25% high while the
       relative rows pass.
     - high
     - Generators and output devices are segmented by range at the same
       inversion level, and idle segments are held off. The middle node now
       stays at 4.1 UT or more on every range and corner. M1 still has only
       1.07 UT of VDS at ff_hot, against a budget of 4 UT.
     - Project rows nbias_middle_node, pbias_middle_node,
       nbias_diode_saturation (open at ff_hot and ss_hot, listed) and
       pbias_diode_saturation, and output_tracking.
   * - 7
     - With code 11 at ff_hot, a sink with both gates at VSS leaks about
       65 nA against the 2.5 nA limit, and the banks had no off input.
     - high
     - The enables reach both banks. An idle segment has its middle node
       lifted to the opposite rail, so its cascode is reverse biased. Channel
       current is now below 1 pA, but drain junction leakage of the idle
       PMOS cascodes leaves 3.8 nA at ff_hot (13.9 nA before they were
       shortened).
     - Row function_off at all five corners (open at ff_hot and ss_hot,
       listed).

2. Review of the segmented design
=================================

The segmented architecture was reviewed from the specification and the
architecture document alone, with small simulations of single segments on ideal
feeds. The table below keeps the findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Sink output resistance on the 25 uA range is 1.24 Mohm at ff_hot and
       1.96 Mohm at tt. Resizing reaches 5.3 Mohm at tt only with IF/IR = 97
       and still 1.75 Mohm at ff_hot.
     - high
     - A booster per 25 uA sink (sink_boost) holds each middle node at the
       generator's own node, with a 76.8u/3.2u cascode. 88 Mohm at ff_hot
       (extracted).
     - Row sink_rout at all five corners (met), row boost_phase_margin for
       the new loop (met, 66.8 deg at ss_cold).
   * - 9
     - The 25 uA sink reads 1.29% low at 0.3 V at ff_hot, 0.69% from output
       resistance and 0.6% from the knee.
     - high
     - The booster of finding 8. The 25 uA sink now loses 0.02% at ff_hot and
       its compliance is 172.5 mV.
     - Rows function (25 uA outputs met, row open from the other ranges,
       finding 13) and sink_compliance_25u (met, stretch row met).
   * - 10
     - The 0.25 uA outputs miss 1% at 0.25 V at ff_hot and ss_hot, the sink
       from its knee and output resistance, the source from its knee.
     - high
     - Source: wider 0.25 uA PMOS units (2u/5u), now 232.5 mV at ff_hot.
       Sink: see finding 16.
     - Rows source_compliance_250n (met) and sink_compliance_250n (open at
       ff_hot, listed).
   * - 11
     - Idle segments leak into the shared pin at 125 C. The idle 25 uA sink
       cascode carries 3.9 nA at a 0.25 V pin, and the 144 um idle source
       cascode leaks 13 nA through its drain junction.
     - high
     - The source cascodes of the 25 uA and 2.5 uA segments are now
       0.5 um and 1 um long, which cuts the pin leakage to 3.8 nA at ff_hot.
       A series switch at the pin would add a junction of the same width.
       Three attempts are recorded in the design notes.
     - Rows function_off (open at ff_hot and ss_hot, listed as out of reach
       with three attempts) and sink_compliance_250n.
   * - 12
     - Long NMOS clamps and switches on nanoampere nodes leak more than short
       ones at ff_hot (13.9 nA for 0.15/1 against 0.84 nA for 0.3/0.13), and
       the 0.25 uA generator clamps pull the output 11 to 26% low.
     - low
     - Every NMOS clamp and switch on such a node is now 0.3/0.13.
     - Row output_tracking (4.5% at ff_hot, limit 10%).

3. Review of revision 2
=======================

Revision 2 of the plan added the sink boosters, the start-up bound, the
lower-inversion 0.25 uA segments and the drawn core. Its review findings are
listed below with the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With VREF held at 0 V on the 2.5 uA range, every output still carried
       1.27 to 2.68 uA, because the 0.15/4 start-up injector drew 1.15 to
       5.97 uA whenever the follower gate was low.
     - medium
     - The injector is now 0.15/160. Its drain current with VREF at 0 V is
       1.96 to 141 nA, and the follower's own leakage (351 nA at ff_hot) is
       printed beside it.
     - Project row startup_bound on the startup_bound bench (met at every
       corner), with rows startup and startup_held (met). The planted fault
       startup_stuck_on is still caught, at ff_cold.
   * - 14
     - Range pins left at mid-rail draw crowbar current through the
       decoder's input gates.
     - low
     - None in the circuit, because the pins are static CMOS inputs. The
       datasheet's usage notes state that both pins must be driven to a
       rail and give the supply current with both at VDD/2: 96.96 uA at tt
       and 368.03 uA at ff_hot, against 12.84 and 29.88 uA at code 11.
     - The rng_midrail testbench of ``make datasheet``, whose figures are
       written to doc/plots/usage_figures.txt and section 4.1 of the
       datasheet.
   * - 15
     - The boosted output resistance budget counted the long cascode. A
       cascode shrunk tenfold at the same W/L would leave a 20 dB booster
       below 5 Mohm.
     - high
     - The cascode was sized first (76.8u/3.2u, gm ro of 36.8 at ff_hot),
       then the booster, a folded cascode with 41.9 to 49.7 dB of loop gain.
       (1 + A) gm ro is far above 330 at every corner.
     - Row sink_rout on the extracted bank and boosters (88 Mohm at ff_hot,
       met), and the booster's gain, offset and current in the design notes
       with their runs.
   * - 16
     - The 0.25 uA sink compliance is set by its own segment, 315 mV at
       ff_hot and 272.5 mV at ss_hot against 250 mV.
     - high
     - The lower inversion level that the plan asked for made it worse
       (350 mV), because the generator's M1 then loses its drain voltage
       and V falls. The segment now has a 16u/16u cascode at IC 0.5 and
       m = 8, which gives 292.5 mV at ff_hot and 250 mV at ss_hot
       (extracted). The generator's M1 keeps 1.16 UT at ff_hot, not the
       3 UT the plan asked for.
     - Rows sink_compliance_250n and nbias_diode_saturation (open at
       ff_hot, listed with three recorded attempts as out of reach).
   * - 17
     - The crossings missed the function row (1.80% at ss, 125 C, 1.08 V
       with bcs passives, 1.79% at ff, 125 C, 1.08 V).
     - medium
     - The fixes of findings 15 and 16, and the 2.5 uA sink cascode at IC 1
       (design note 14).
     - make crossings writes runs/crossings.md at the four crossings. The
       function row is met at all four. The rows missed there
       (function_off, sink_compliance_250n, nbias_diode_saturation at
       ff_hot with 1.08 V and at ss, 125 C with bcs passives) are the rows
       already open at the corners, and they are listed in
       signoff/pending.
   * - 18
     - The error model cannot follow the boosted knee.
     - medium
     - The error model (model/essmir_model.py) holds the sink's middle node
       at the generator's V plus the booster's offset, with finite gain and
       an output ceiling, all three taken at each corner from a DC sweep of
       one sink_boost biased from the generators. The cascode's triode region
       comes from its EKV reverse current. The model's 25 uA sink compliance
       is within 10 mV of the transistors at every corner.
     - Row model_compliance at all five corners (met, 22.5 mV at worst), and
       the planted fault generator_m1_units, which moves the boosted knee by
       52.5 to 65 mV and fails the row.
   * - 19
     - A schematic booster would carry the extracted sink rows.
     - medium
     - The boosters are drawn by the same script as the bank and extracted.
       Every bench of the macro simulates nbias_gen, nsink_bank and
       sink_boost from their extracted layouts.
     - The analog configurations nbias_gen, nsink_bank and sink_boost (DRC,
       LVS and extraction, all passing), and the sink rows in the macro
       configuration. The planted layout fault track_pitch_halved is caught
       by LVS.


4. Review of revision 3
=======================

Revision 3 regulates every output on every range with one booster per pin.
Its review findings are listed below with the run or test that covers each.
Figures name the run of the macro configuration in the README's results,
with the sink side extracted and the source side on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Code 01 at tt: a reference input shared by the three ranges sits on
       an idle generator's middle node near its rail and turns fully on, so
       the booster drives its cascode gate to the rail and the output reads
       near zero. Transmission gates to the middle nodes instead leak about
       0.84 nA each at ff_hot, 6% of the 0.25 uA M2 current.
     - high
     - Each range has its own input pair, sense gate on its segment's
       middle node and reference gate on its own generator's middle node,
       with its own tail switched by its gate and its source node clamped
       when idle. The sink pairs sit in a well at VDD, so an idle pair stays
       off whatever its gates see. The source pairs are NMOS on the
       substrate, so drain switches cut an idle pair from the folding nodes,
       and both idle drains are tied down alike. No switch joins an idle
       middle node or generator node to an active one.
     - The function bench, which steps through codes 01, 10, 00 and 11 in
       one transient at every corner (rows function, function_off and
       range_settling), and the project row selection_leakage at ff_hot.
   * - 21
     - The source boosters have no dominant pole: their cascode gates are
       14 to 55 times smaller than the 25 uA sink gate that compensated the
       revision 2 booster.
     - high
     - A fixed 2.5 pF cmim on every booster output ahead of the
       transmission gates, sinks and sources alike.
     - Row boost_phase_margin, now the worst of the three ranges with the
       pin at mid-rail and 0.3 V from VSS, and at 0.25 V on the 0.25 uA
       range, and the project row source_boost_phase_margin, the same for
       source 0, both at every corner.
   * - 22
     - Regulation does not remove the pin leakage of the idle segments: at
       125 C it gives the 0.25 uA outputs a slope of about 6 nS and grows
       e-fold per 45 mV as the pin nears its rail.
     - high
     - Every cascode is sized for its knee with the booster at its ceiling
       and for its leakage alone, with few squares and one to four drain
       fingers (design notes 25 and 29).
     - Project row idle_pin_change (the pin current with code 11, from
       mid-rail to 0.25 V from the rail, at ff_hot and ss_hot), the rows
       sink_compliance_250n and source_compliance_250n, and the error
       model's idle sweep.
   * - 23
     - The drawn booster's area is set by one row of 25 um folding sinks,
       and the three pairs, the gates and the capacitor of revision 3 would
       take two to four times its 24,000 um2 row.
     - medium
     - The offset budget of 1 mV is split in the design notes, the draw
       script folds a long row, and the booster's unit sizes were merged
       into fewer rows (design note 26).
     - The sink_boost area row (19,736 um2), ``make booster-offset``
       (runs/boost_offset.md) and the mismatch rows, with the 200-sample
       record in runs/mismatch_200.md.
   * - 24
     - The off-state estimate of the source pins used too few drain
       fingers: a 9 um, 16-finger cascode beside two 7.2 um ones leaks about
       2.3 nA at ff_hot, not 1.5 nA.
     - medium
     - The source cascodes are 9u/0.5u with four fingers, 3u/0.5u with two
       and 1u/0.5u with one, 15.7 um of drain perimeter per pin.
     - Row function_off at every corner and the crossing record in
       runs/crossings.md.
   * - 25
     - With every output regulated, the leakage of the off clamps and lifts
       on a selected generator line or middle node is no longer hidden by
       the cascode's slope. The 0.3/0.13 NMOS clamps to VSS took 0.94% of
       the 0.25 uA M2 current at ff_hot, and the NMOS lifts of the source
       middle nodes 0.41% of Iu.
     - medium
     - Every generator clamp ties its line to the segment's own middle
       node, so its leakage flows on through M2, and the source lifts are
       PMOS devices whose gate sits above their source when selected
       (design notes 24 and 30).
     - Project row selection_leakage at ff_hot, which holds every selected
       middle node and generator line of both banks.
   * - 26
     - R18. A gate switch on a shared generator line leaks about 0.84 nA
       at ff_hot whichever way it is set; twenty on VGN_LO take most of its
       feed and pull every 0.25 uA output low at every code.
     - high
     - No switch on any gate line. The cells sit on a trim line of their
       own for each range and bank, set by a 27-cell replica on one scaler
       unit, and are switched in their sources (design notes 34 and 35).
     - Rows trim_midscale (code 16 against the untrimmed bottom at every
       corner) and trim_lsb_min and trim_lsb_max.
   * - 27
     - R19. A cell off at VGS = 0 at a tenth of the segment's density leaks
       17 to 29% of its on current, so 31 off cells lift code 0 by 1.3 to
       2.2% of Iu at ff_hot.
     - medium
     - The cells are off by their source switch, not by their gate, so their
       density sets no leakage; what leaks is the switch, a tee on the
       0.25 uA range (design note 35). The 0.25 uA cells run at 0.4 of the
       segment's density to keep their gate area at 18 um2.
     - Row trim_leakage at ff_hot (code 0 against the fixed bottom alone).
       The same trim bench reads 0.33% on the 0.25 uA sources at ss_hot,
       which no row holds yet (trim_leakage_ss_hot in signoff/pending).
   * - 28
     - R20. A minimum 0.15u/2.5u cell has about 10.5% current sigma and
       breaks monotonicity at the mid-scale step.
     - medium
     - Cells of 6.6, 17.6 and 18 um2 (sinks) and 17.6, 8.6 and 11 um2
       (sources), with the reason beside each in the device list; the search
       reads the chosen code and both neighbours.
     - Rows trim_dnl and trim_inl at every corner and trim_dnl_samples and
       trim_inl_samples over seeded samples at tt; the trim search rows; the
       bank-alone rows nsink_trim_lsb_min, nsink_trim_lsb_max and
       nsink_trim_dnl on the drawn sink bank, where the planted fault
       trim_bit_doubled (bit 3 with the cells of bit 4) is judged. The trim
       bench reads each code 60 us (30 us on the 25 uA range) after its
       step, since a DNL of 0.66 LSB at ss_hot was the trim line still
       recovering 20 us after a step (design note 48).
   * - 29
     - R21. With RSTN on the latches alone the shift stages and SDO power up
       unknown, and SDO reads the last frame after a reset.
     - medium
     - RSTN presets every latch, shift stage and the SDO stage to 16; the
       latches are open while CSB is high, so the shift register holds the
       live codes when CSB falls.
     - Rows trim_logic_bench and trim_logic_reset (RTL and kit-cell netlist,
       reset at power-up and mid-frame) and the planted fault
       trim_sdo_rising_edge.
   * - 30
     - R22. Two macros on one skewed SCK lose a bit between them when SDO
       leaves on the rising edge.
     - medium
     - SDO leaves from a stage clocked on the falling edge, timed against
       the next macro's rising edge with 5 ns of skew.
     - The chained bench in trim_logic with 5 ns of skew either way, the
       flow rows flow_setup and flow_hold, and the fault
       trim_sdo_rising_edge.
   * - 31
     - The code 11 figure named no pin condition; an idle source pin moving
       towards VSS leaks more.
     - low
     - README and datasheet section 4.3 state it.
     - No bench reads an idle pin farther than mid-rail from its own rail.
