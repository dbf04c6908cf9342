Design review
=============

The plan was reviewed before any design work, and each finding below was worked
into the plan. The table gives the failing case, its severity, the fix and the
bench, row or test of this project that covers it. A second set of cases was read
against the plan later, and its entries follow the first table.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top code, fine 0, ff_cold: a fixed tail current meets a PMOS beta about 1.5
       times higher at -40 C, so the pair's I_T/gm falls to about 80 mV and HD3
       reaches -38 dBc.
     - high
     - Fine 0 is biased at an I_T/gm of 145 mV or more at tt, and the DAC base is
       6 units (3.5:1).
     - Row ``hd3`` at every corner, fine 0 and 15. The ``ota`` bench prints
       ``it_gm_f0_mv`` and ``it_gm_f15_mv``.
   * - R2
     - Code 10: the diode node carries every finger's drain, so the mirror pole
       sits near 4.5 times the top cutoff and peaks the top band.
     - high
     - A kit ``rppd`` in series with each capacitor plate, the pole in the model,
       and a residual phase budget of 1 degree.
     - Rows ``butterworth``, ``coarse_step`` and ``model_agreement``. The ``ota``
       bench prints ``phase_c10_deg`` and ``phase_c8_deg``.
   * - R3
     - Three OTAs drive v1. With one CMFB each, the node's loop gain is three
       times a one-OTA bench's and the loops fight over one node.
     - high
     - One ``cmfb`` per filter node, driving the trim branches of every OTA on it.
     - Row ``cmfb_stability``, measured at v1 and v2 with every loop closed.
   * - R4
     - Code 0, fine 0: the source path sees more VDS than the sink path, and with
       weak-inversion mismatch the trim current must go negative.
     - high
     - PMOS mirrors stay at 1:1 and each output has a standing NMOS sink of 0.4
       unit.
     - The ``cmfb`` and ``trim`` benches print ``vctl_margin`` at code 0, fine 0.
       The ``steps`` bench prints it for each of its 30 mismatch samples (row
       ``trim_margin_typical``).
   * - R5
     - The plan's 64 uA at 0.22 V gives 291 uS, so the top cutoff falls below
       10 MHz at ss_hot.
     - high
     - gm at code 10, fine 15 of 300 uS or more at tt, with the standing sink.
     - Row ``cutoff_high`` at ss_hot. The ``ota`` bench prints ``gm_f15_us``.
   * - R6
     - The trim current was missing from the power budget (1.22 mW).
     - medium
     - Tail of about 64 uA at fine 15 and two CMFBs instead of four.
     - Row ``power``.
   * - R7
     - The NMOS output devices leave saturation at ss_hot, and the gain at fc/10
       drops by 0.6 to 0.9 dB.
     - medium
     - VDS,sat budgeted against ``vcm`` at ss_hot.
     - Row ``gain_top`` at ss_hot. The ``ota`` bench prints ``gain_c10_db``.
   * - R8
     - A trim sized for code 10 holds the outputs high at code 0 after a load of
       the code.
     - medium
     - Each trim branch is limited by a device on the array's gate line.
     - Row ``startup`` at code 0. Recovery from preset outputs is a make target
       (``make presets``).
   * - R9
     - A start-up time taken against the trace's own last sample passes a slow
       crawl and a settled offset.
     - medium
     - The time is taken against ``vcm`` over 300 us and fails when the outputs
       never settle.
     - Row ``startup``. The tests of ``settle_time`` use a known ramp and a known
       offset.
   * - R10
     - An unmerged extracted array makes the filter about 5000 instances and
       breaks the CI time.
     - medium
     - Merged parallel fingers in the extracted netlist.
     - Open. The mirror array is not drawn yet, and the item stands in
       ``signoff/pending``.
