Design review
=============

The plan was reviewed before any design work, and each finding below was worked
into the plan. The table gives the failing case, its severity, the fix and the
bench, row or test of this project that covers it. The circuit as built departs
from the plan in several places, and each set of departures was reviewed the same
way by a reviewer who had only the specification, the plan and the list of
changes. Those findings follow the first table, and then two cases that were read
against the plan later.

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
     - Row ``startup`` at code 0. Recovery from outputs preset at ``vss`` and at
       ``vdd`` is recorded by ``make presets`` over 1 ms at code 0.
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
     - ``layout/merge_fingers.py`` merges Magic's 2,712 fingers into 97
       devices, and both configurations sign off on that netlist (``extracted``),
       which signoff matches against the schematic and Magic's capacitance.

Findings on the first changes
-----------------------------

The changes reviewed were the steering-pair trim with a wideband ``cmfb``, the
limiter split over both gate lines, the feed cascode on the pair's common source,
1:2 PMOS mirrors with a half-unit feed, ``vcm`` from a fixed-current replica, the
wide tail, the minimum width of the gate switches, the source switches and the
fixed series resistors. The reviewer worked by hand, with assumed kit values, and
simulated nothing. The last column gives what the project ran against each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - Code 0, fine 0, ss_cold: a 3 sigma draw with a strong source path needs a
       negative trim, so the trim sits at zero and the output common mode rises.
     - high
     - None needed on this kit. At code 0, fine 0 the trim lines stayed at least
       480 mV from either rail and the common mode within 6.1 mV of ``vcm`` in 30
       samples at each of ff_cold, ff_hot and ss_cold (``trim`` bench, schematic).
       Thirty samples do not reach the 3 sigma tail the case describes.
     - Rows ``trim_common_mode`` and ``trim_margin`` (30 samples at ff_cold,
       ff_hot and ss_cold) and ``trim_margin_typical``.
   * - N2
     - The top cutoff at ss_hot comes out between 10.0 and 10.6 MHz, with the
       tail in its knee.
     - high
     - The tail kept 95 mV over its saturation voltage at ss_hot, and the cutoff
       was 9.25 MHz, limited by the NMOS outputs' headroom and the series
       resistors. The DAC base went to 4.27 units with a 38-finger tail, ``vcm``
       rose by about 30 mV and the plates' main resistor was shortened. The
       cutoff is now 10.11 MHz at ss_hot (``ac`` bench, schematic).
     - Row ``cutoff_high`` at ss_hot.
   * - N3
     - A fixed series resistor cannot match the mirror pole at both fine ends, and
       the top band's overlap and peaking suffer at fine 0.
     - medium
     - Four binary resistor segments, switched by the fine bits, follow the pole.
     - Rows ``butterworth``, ``band_overlap``, ``coarse_step_fine_edges``,
       ``coarse_step_fine_top`` and ``fine_step_top``.
   * - N4
     - A model with one mirror pole per corner is about 15 % off at code 10,
       fine 0.
     - medium
     - Not built yet. The model takes the mirror pole and the series resistance
       at each fine code.
     - Row ``model_agreement`` (pending).
   * - N5
     - The 1:2 mirror and the steering pairs raise the noise to about 150 uV.
     - medium
     - The measured figure is 220 uV. The attempts and the analysis are in the
       design notes.
     - Row ``noise`` (pending).
   * - N6
     - At ss_cold no level of ``vctl`` suits both the limiters and the sense
       pairs unless the PMOS threshold exceeds the NMOS one by 60 mV.
     - medium
     - None needed on this kit. At ss_cold the trim lines sat at least 480 mV
       from either rail with the common mode within 3.1 mV (``cmfb`` bench,
       schematic).
     - The ``cmfb`` bench's ``vctl_margin`` prints, rows ``trim_margin`` and
       ``cmfb_stability``.
   * - N7
     - The loop crosses over anywhere from 15 kHz to 25 MHz, so middle codes may
       sit in the lag network's phase dip, and v1 at code 10 has 30 to 40
       degrees.
     - medium
     - Node v1 has its own ``cmfb_v1`` of lower gain, and the worst loop kept 52
       degrees (ff_cold). The middle codes are not simulated yet.
     - Row ``cmfb_stability`` at the two code ends. The middle codes stand in the
       pending list.
   * - N8
     - From outputs preset at ``vdd``, recovery at code 0 takes about 0.41 ms,
       beyond the 300 us start-up run.
     - low
     - Recorded, not claimed. Recovery at tt took 123 us from ``vdd`` and 46 us
       from ``vss``.
     - ``make presets``, 1 ms at code 0 at every corner.
   * - N9
     - Devices on the gate lines without a source device see a different ratio
       at code 10.
     - low
     - Already handled. Every device on a gate line (feed, sink, standing sink,
       limiter) sits on its own always-on source device of 2 um a finger.
     - The ``ota`` bench's ``fine_span`` and the row ``coarse_step``.

Findings on the second changes
------------------------------

The second set was the input OTA's extra tail fingers, the switched series
resistor, the DAC base of 5 units and a proposed ``cmfb`` of lower gain for node v1.
The reviewer worked by hand and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - At code 0 the half-unit feed sees 0.4 V more drain voltage than the sink,
       so with DIBL the trim falls to zero and the common mode sits 27 to 42 mV
       high.
     - high
     - Not seen in simulation. At code 0, fine 0 the common mode stayed within
       6.1 mV of ``vcm`` in every sample at three corners, and start-up settled
       at every corner.
     - Rows ``trim_common_mode``, ``trim_margin`` and ``startup``.
   * - P2
     - With the DAC change alone the top cutoff at ss_hot reaches at most
       9.9 MHz.
     - high
     - Confirmed: 9.74 MHz after the DAC change (``ac`` bench, schematic). With
       the plates' main resistor shortened it is 10.11 MHz.
     - Row ``cutoff_high`` at ss_hot.
   * - P3
     - The fine span stays below 2.0 at ff_cold, and the bottom cutoff at ff_cold
       above 100 kHz.
     - medium
     - Confirmed: 1.95 and 105 kHz. The DAC base was narrowed to 4.27 units,
       which gave 2.05 and 98.0 kHz with HD3 at fine 0 at -41.2 dBc (ff_cold).
     - Rows ``fine_span``, ``cutoff_low`` and ``hd3`` at ff_cold.
   * - P4
     - One switched segment at fine 8 makes the code-10 cutoff jump about 20 %
       between fine 7 and 8, a gap that no band covers.
     - medium
     - Confirmed: 9.20 MHz to 11.15 MHz at tt. The resistor is now four binary
       segments on every fine bit. The largest step left is the DAC's first
       (11.2 % at ss_hot), which stays on the pending list.
     - Rows ``fine_step_top`` and ``fine_monotonic_top``, from all 16 fine codes
       of the top band.
   * - P5
     - The code-0 gain at ss_cold, fine 15 falls to about -0.48 dB.
     - medium
     - The input OTA's excess was raised to 5 fingers. The bottom gain is within
       0.41 dB at every corner in the ``ac`` bench.
     - Row ``gain_bottom`` at every corner.
   * - P6
     - The input OTA no longer matches the other three, and a model of four equal
       OTAs reads 0.45 dB low.
     - low
     - The four OTAs are the same cell. The input OTA's extra tail fingers sit
       beside it in the OTA netlist, and the model must carry the same ratio.
     - Row ``model_agreement`` (pending).

The review found the lower-gain ``cmfb`` for v1 sound in principle, provided that
its second pole does not move. It was built as ``cmfb_v1``, whose lag resistors are
70 um long against 110 um, so the gain falls above the lag zero while the DC gain
and the output pole stay. The v1 loop then kept at least 52 degrees at every
corner, against 44 degrees at ff_cold before (``cmfb`` bench, schematic).

Cases read against the plan later
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - No bench tests the trim range under mismatch at code 0, fine 0. With weak
       inversion mismatch growing at the cold end, a few per cent of filters
       could need a negative trim current, and every row would still pass.
     - high
     - A mismatch run of 30 fixed seeds at code 0, fine 0 at ff_cold, ff_hot and
       ss_cold, held to 20 mV of common-mode error and 100 mV of trim margin.
     - Rows ``trim_common_mode`` and ``trim_margin`` (``trim`` bench).
   * - L2
     - A fixed series resistor cannot cancel a mirror pole that moves with the
       fine code, so the coarse steps near the top grow at fine 0 while the
       ``steps`` row sees only fine 8.
     - medium
     - Four binary resistor segments switched by the fine bits, and the coarse
       steps checked at fine 0 and 15 as well.
     - Rows ``coarse_step_fine_edges`` and ``coarse_step_fine_top``.

Review of the first cut
-----------------------

The first cut was read from its netlists and benches, from ``signoff run`` on a
clean clone (schematic) and from the same benches at corners beyond the locked
five. Each case below names the run or row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R11
     - At code 0 only tens of nA charge the 10 pF output plates, so at ss, 1.32 V,
       -40 C the output common mode takes 125 us to come within 20 mV of ``vcm``.
     - high
     - A start-up charger in each ``cmfb`` that turns on only 45 to 70 mV or more
       below ``vcm``. The worst start-up is now 37.0 us (ss_cold, 1.32 V, extracted array).
     - Rows ``startup`` and ``startup_supply_ends`` (both supply ends, every
       corner). ``make presets`` records the recovery from either rail.
   * - R12
     - The passband gain rests on an 8 % gm offset, and at code 0 the
       weak-inversion output devices spread it by a sigma of 0.24 dB.
     - high
     - The feed is a stack of two unit devices (four times the area of the
       half-width fingers). Three attempts are recorded in the design notes. The
       code-0 spread stays above 0.5 dB at three sigma, and the row is pending.
     - Rows ``gain_spread_top`` and ``gain_spread_bottom`` (``gain`` bench, 30
       samples at tt, mean plus and minus three sigma).
   * - R13
     - The diode nodes of an array of over 1,200 fingers carry much more wiring
       than the schematic's 20 fF.
     - high
     - The drawn array carries about 470 fF on each diode node, and the code-10
       pole fell from 53.5 MHz to 32.3 MHz at tt. The plate resistors were raised
       for it, and the wires between the core and the array are estimated in the
       OTA netlist. The rows that the drawn array still misses stand in the
       pending list, with the analysis in the design notes.
     - Every filter row, on the extracted array. The README gives each row's
       worst figure on the schematic and on the extracted array.
   * - R14
     - The pairs alone give 8.4 kT/C1, and the mirror chain adds about 2.6 times
       that, so 150 uV needs about 2.2 times the capacitance and gm.
     - medium
     - None within this OTA and the power limit. The budget by device group is
       in the design notes.
     - Row ``noise`` (pending), on the extracted array. The ``noise_budget``
       bench (``make noise-budget``) prints each group.
   * - R15
     - The rows run only at the five locked corners, and the common-mode margin
       only at the code ends.
     - medium
     - The v1 loop kept only 41.4 degrees at code 0, fine 15, ff_cold. Node v1's
       amplifier now has two lag sections, and the worst margin over the nine
       codes is 47.2 degrees at the locked corners and 45.3 degrees at
       ff_cold_wcs. The crossings found the peaking at ff_hot_lv and the fine
       steps (both pending) and the array's code 0 to 1 step at ff_hot_lv
       (listed in the design notes).
     - ``make crossings`` (table in the design notes), and row
       ``cmfb_middle_codes`` at codes 0, 5 and 10 by fine 0, 8 and 15.

Review of the drawn array
-------------------------

The extracted array of the first drawn cut was read from a clean-clone ``signoff
run``, its extracted netlist and its ``ac`` sweeps at every code and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Every weight's drain sits on ``d1``, so at code 10 the node carries 474 fF
       of wiring and 305 um2 of off-weight drain junction. The code-10 pole falls
       from 53.5 MHz (schematic) to 32 MHz at tt and 27 MHz at ff_hot. Peaking
       1.87 dB, HD3 -38.2 dBc at ff_cold, fine 0, the step from code 9 to 10
       9.05 %.
     - high
     - NMOS drain switches on x^5, x^7 and x^9, at a hub beside the output devices
       of each half. The pole is 68.6 MHz at tt and 57.5 MHz at ff_hot. A
       transmission-gate switch on every weight was rejected, because at code 10,
       ss_cold both halves would be weak with ``d1`` near 0.45 V.
     - Rows ``butterworth``, ``hd3`` and ``coarse_step``, and ``pole_mhz`` of the
       ``array`` bench.
   * - R17
     - ``channel_select`` rests on the low pole's extra roll-off, and with the pole
       near 70 MHz and the same plates it falls to about 21 dB. The plates' lead
       also carries 14 to 21 degrees of the code-10 common-mode loops.
     - high
     - The plate resistors became triode returns that follow the pole (design
       notes, plate zero over the corners), and the common-mode lead moved into
       ``cmfb`` and ``cmfb_v1``.
     - Rows ``channel_select``, ``cmfb_stability``, ``cmfb_middle_codes`` and
       ``rejection_every_code``.
   * - R18
     - A cascode between the array drains and ``d1`` makes the diode node a
       resonant pair (Q about 1.1 near 71 MHz) unless its gm is three times the
       weight's, and at codes 0 to 5, fine 0, ``d1`` at about 0.11 V leaves no bias
       window.
     - medium
     - Considered and not taken, in favour of R16.
     - This record.
   * - R19
     - At fine 15 the pole Q is near 0.6 at ss_hot, code 0, and at ss_cold, codes
       0 to 5, with 20.7 dB to 21.8 dB at 4 fc. The channel-select row runs only at
       the top code at tt, so nothing caught it.
     - high
     - The weak-inversion sinks' output conductance was found to be the cause.
       C1/C2 is now 0.61, and codes 0 to 7 keep at least 22.64 dB at every corner.
     - Row ``rejection_every_code`` on the ``ac`` bench, and the pole Q that the
       bench prints for every code.
   * - R20
     - Unloaded outputs, ff_cold, code 0, fine 0: 102.4 kHz, because ``vcm`` follows
       ``vdd`` into the weak-inversion sinks' DIBL.
     - high
     - A PMOS clamp holds ``vcm`` 0.1 V lower at 1.32 V: 96.5 kHz.
     - Row ``cutoff_low_unloaded``.

Findings on the third changes
-----------------------------

The capacitor ratio, the drain switches and the move of the common-mode lead were
reviewed by a reviewer who had only the specification, the plan and the list of
changes, by first-order analysis without simulation. The fourth column gives what
the design then showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Result
     - Covered by
   * - F1
     - At C1/C2 of 0.61 the top codes peak at the fast corners unless each plate's
       zero sits near the pole there, and the two plates' resistors, copied at 1:2,
       would put the v2 zero 21 % off.
     - high
     - Confirmed. No passive resistor met ff_hot and ss_cold together. The plates
       now return through triodes that follow the pole, with equal R C on both
       plates. Peaking is at most 0.355 dB (ff_cold).
     - Row ``butterworth``, and the pole Q of codes 8 to 10 in the ``ac`` bench.
   * - F2
     - No single capacitor ratio fits both ends: 22 dB at the low codes needs 0.58
       or more, and a Q of 0.75 or less at code 10 needs 0.56 or less.
     - high
     - Confirmed at the top codes. At 0.61 codes 0 to 7 keep 22.64 dB or more, and
       the top codes rest on the plate zero, which over-compensates the slow
       corners (19.96 dB at ss_cold, code 10, fine 15). Pending.
     - Row ``rejection_every_code``.
   * - F3
     - The higher Q lifts the bottom cutoff above 100 kHz at ff_cold.
     - high
     - Confirmed in part: 96.9 kHz at ff_cold, inside the limit by 3 %.
     - Row ``cutoff_low`` at ff_cold.
   * - F4
     - The new capacitors add 7 to 8 % of output noise at the top code.
     - medium
     - Not seen: 231.4 uV at tt against 234 uV before (``noise`` bench).
     - Row ``noise`` (out of reach, pending).
   * - F5
     - The drain switches should be sized at ss_hot, where mobility is lowest.
     - medium
     - Not seen: the drops at ss_hot are 10.5 mV to 11.9 mV against 18.7 mV to
       19.1 mV at ss_cold, because ``d1`` sits lower there.
     - The sizing in the design notes, and row ``coarse_step``.
   * - F6
     - The switch loss lands on the step from code 5 to 6.
     - medium
     - Not seen against the limit: the worst step in 30 samples at tt is 4.86 %
       (``steps`` bench, extracted array), against 9.05 % before.
     - Rows ``coarse_step`` and ``array_step``.
   * - F7
     - Halving the plate resistors leaves the code-10 common-mode loops 43 to 49
       degrees.
     - medium
     - The lead moved into ``cmfb`` and ``cmfb_v1`` (design notes). With the triode
       returns the rows keep 52.47 degrees (ff_cold) and 51.93 degrees (ss_cold)
       in the sign-off run.
     - Rows ``cmfb_stability`` and ``cmfb_middle_codes``.
   * - F8
     - The model needs the output conductance of each code.
     - medium
     - Already measured per code at fine 0, 8 and 15. The model agrees within
       0.82 % at tt (``model`` bench).
     - Row ``model_agreement``.
   * - F9
     - The bottom gain keeps only 0.07 dB of margin at ss_hot.
     - low
     - Seen: -0.421 dB at ss_hot, code 0, fine 15.
     - Row ``gain_bottom`` at every corner.
   * - F10
     - The reset code (coarse 5) has its only diode weight behind a drain switch,
       and the ``startup`` bench runs codes 0 and 10 only.
     - low
     - Not seen: a copy of the ``startup`` deck at code 5, fine 8, ss_cold,
       1.08 V settled within 20 mV of ``vcm`` in 10.2 us.
     - This record. The ``startup`` bench keeps codes 0 and 10.

Findings on the triode return
-----------------------------

The triode return of the plates was reviewed the same way before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Result
     - Covered by
   * - Z1
     - The triode follows the diode's gm but not its capacitance, which changes by
       1.6 between ff_hot and ss_cold, so no finger count meets 0.4 dB of peaking
       and 22 dB at 4 fc together.
     - high
     - Confirmed. 17 fingers on each C1 plate keep the peaking at 0.355 dB, and the
       attenuation at 4 fc is 19.96 dB at ss_cold, code 10. Pending.
     - Rows ``butterworth`` and ``rejection_every_code``.
   * - Z2
     - Part of the code-10 excess phase comes from poles that do not scale with the
       NMOS diode (the PMOS mirror, the output devices).
     - medium
     - Not measured apart. The fit over the corners includes them.
     - The ``ac`` bench at every corner.
   * - Z3
     - Fine 0 at ss_cold, fine 0 on the fast corners, codes 8 and 9 and the
       crossings had not been run.
     - medium
     - Run. Code 10, fine 0 gives 20.3 dB at 4 fc at ss_cold, and fine 0 peaks
       0.16 dB to 0.17 dB at the fast corners. At the four crossings only
       ``fine_step_top`` and ``rejection_every_code`` miss, both pending.
     - The ``ac`` bench, and ``make crossings``.
   * - Z4
     - The replica finger's mismatch and its PMOS's drain voltage move the zero by
       a few percent.
     - low
     - The replica is a netlist device and takes its own mismatch draw in every
       sample. The worst coarse step in 30 samples at tt is 4.86 %.
     - Row ``coarse_step`` under 30 samples.
   * - Z5
     - The model still used the ``rppd`` plates.
     - medium
     - Fixed: the model fixture carries the filter's DAC and replica, and the model
       agrees within 0.82 % at tt.
     - Row ``model_agreement``.
   * - Z6
     - On large slews a C1 triode saturates and the plate comes loose, and at 4 fc
       the triode sees most of the node swing.
     - medium
     - Start-up settles in 32.9 us at ff_cold and 24.9 us at ss_cold, and HD3 at
       ff_cold, fine 0 is -41.7 dBc.
     - Rows ``startup``, ``startup_supply_ends`` and ``hd3``.
   * - Z7
     - The plate resistance, and with it the common-mode lead, changes 2 to 3.5
       times over the fine code.
     - low
     - The common-mode amplifiers now carry their own lead. Over codes 0, 5 and
       10 by fine 0, 8 and 15 the least margin is 51.93 degrees (ss_cold, sign-off
       run).
     - Row ``cmfb_middle_codes`` at fine 0, 8 and 15.
