=====================
Essmir design review
=====================

1. Findings
===========

The plan was reviewed before design work by reading and arithmetic, and again
later from the specification and the plan alone. Each finding below gives its
failing case, its severity, the fix taken, and the test or run that covers it.
No limit was eased. Findings 6 and 7 changed the architecture, and the segmented
design that resulted has not been through a review round of its own yet.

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
     - Row sink_rout at all five corners (open, listed). The model's
       output-conductance sweep and the crossing run at ff, 125 C, 1.08 V
       are not built or run yet.
   * - 2
     - Sink mismatch at tt on the 2.5 uA range with a 160 um2 bottom device
       gives a sigma of 1.15 to 1.47%.
     - high
     - W/L from compliance, area from matching. The 2.5 uA sink segment is
       416 um2 and the source segment 123 um2 per output.
     - Rows sink_mismatch and source_mismatch (40 samples, 0.45% and 0.34%).
       The recorded 200-sample run has not been run yet.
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
     - The crossing runs outside CI have not been run yet (listed).
   * - 6
     - On the 0.25 uA range at ff_hot, one device sized for IC 3 at 41.9 uA
       sits at IC 0.03, M1 of the generator loses saturation and IF/IR falls
       from 17 to about 5, so the outputs read about 25% high while the
       relative rows pass.
     - high
     - Generators and output devices are segmented by range at the same
       inversion level, and idle segments are held off. The middle node now
       stays at 4.1 UT or more on every range and corner. M1 still has only
       1.1 UT of VDS at ff_hot, against a budget of 4 UT.
     - Project rows nbias_middle_node, pbias_middle_node,
       nbias_diode_saturation (open at ff_hot and ss_hot, listed) and
       pbias_diode_saturation, and output_tracking.
   * - 7
     - With code 11 at ff_hot, a sink with both gates at VSS leaks about
       65 nA against the 2.5 nA limit, and the banks had no off input.
     - high
     - The enables reach both banks. An idle segment has its middle node
       lifted to the opposite rail, so its cascode is reverse biased. Channel
       current is now below 1 pA, but drain junction leakage of the wide
       25 uA cascodes leaves 13.9 nA at ff_hot.
     - Row function_off at all five corners (open at ff_hot and ss_hot,
       listed).
