Design notes
============

Each note records a failure met while designing Neefil, its cause and the fix or
the attempts so far. Figures name the run that gave them. "Schematic" means the
xschem netlists simulated by ``signoff sim`` or ``signoff run`` with estimated
wire loads, and "extracted" means the same with the drawn mirror array's extracted
netlist in every OTA.

Trim branch stability over the codes
------------------------------------

The plan's trim branch is one device driven by ``vctl`` above a limiter. Its
transconductance follows the branch current, from about 0.4 uS at code 0, fine 0
to about 150 uS at code 10, fine 15, and the node capacitance changes from 5 pF
to 10 pF between v1 and v2, so the unity-gain frequency of the common-mode loop
moves over about 1000:1. A hand calculation showed that an error amplifier with
its own dominant pole puts two integrators in the loop at code 10, and that a
lead-lag network to cure it needs several hundred picofarads for the code-0 zero.

Fix: each trim branch is an NMOS steering pair whose tail is the limiter. One
drain pulls from the PMOS mirror diode (gate ``vctl``), the other dumps to vdd
(gate ``vctlb``). The share steered depends only on ``vctl - vctlb``, so the
``cmfb`` can be a wideband, low-gain amplifier with a fixed output level, and the
filter node stays the dominant pole at every code. The ``cmfb`` bench at tt gave
a worst phase margin of 55 degrees (schematic, ``signoff sim`` at tt).

Source surplus from DIBL at code 0
----------------------------------

With the feed device's drain on the PMOS mirror diode (about 0.85 V) and the sink
devices at ``vcm`` (about 0.3 V), the source path out-ran the sink path by about
60 % of a unit at code 0, where every output device is in weak inversion. A
steering sweep of one OTA with its outputs held at 0.3 V found no balance within
plus or minus 0.3 V (prototype netlist, tt).

Fix: an NMOS cascode on each feed device, with its gate on the pair's common
source. The feed drain then sits near ``vcm``, and the same sweep balanced within
plus or minus 60 mV at every code.

Limiter adding to gm
--------------------

A limiter on its own side's gate line passes the signal current of that side, so
the share steered into the mirror added to gm, and the share moved with the fine
code. The fine span of one OTA fell to 1.85. Splitting each limiter into two
halves, one on each gate line, makes the trim follow the common-mode current
only.

vcm following the fine code
---------------------------

The first ``bias`` cell built ``vcm`` from a replica of the tail on ``vtail``, so
``vcm`` moved from 0.53 V at fine 0 to 0.38 V at fine 15 (tt). The output devices'
VDS then changed with the fine code against the fixed VDS of the diode array, and
the fine span of one OTA fell to 1.86. The replica pair now runs from a fixed
current at the fine-15 density, so ``vcm`` follows process, supply and
temperature only. The span rose to 1.96 (``ota`` bench, schematic, tt).

Noise of the gate switches
--------------------------

At the top code the first cut gave 253 uV of integrated noise (``noise`` bench,
schematic, tt). The ``.noise`` contributions at 3 MHz put 44 % of the output
noise power in the NMOS halves of the two smallest gate switches, whose channel
resistance sits in series with the gate of the only enabled weight. The switches
keep 0.06 um of width for each finger but are never narrower than 3 um now, and
the figure fell to 204 uV. The noise row is still missed (see the pending list).

Off-weight leakage at ff_hot
----------------------------

At ff_hot an off NMOS finger of 2.1 um / 1.1 um leaks about 14 nA with its gate at
vss, so the 605 off fingers at code 10 drew about 7 uA of the 8.6 uA branch
current at fine 0. The diode node fell to 0.14 V, the mirror pole collapsed, and
the response peaked by 12.7 dB with HD3 at -18.6 dBc (``signoff run``, schematic,
ff_hot). Each weight now has a source switch of 2 um a finger, opened with its
gate switch, and every output device sits on an always-on device of the same
width a finger so that the ratios hold. The peaking at ff_hot fell to 1.2 dB.

Power
-----

With 1:1 PMOS mirrors the filter drew 1.27 mW at code 10, fine 15 (``power``
bench, schematic, tt), over the 1.2 mW limit, mainly because the steering pair
dumps the unused share of each limiter. The PMOS mirrors are now 1:2 with a
half-unit feed, and the limiter is 0.4 unit. The same bench gave 1.01 mW, and
1.12 mW once the tail and the DAC were resized for the tuning range.

Operating point time
--------------------

With the source switches in, most operating points fail the direct Newton
iteration and both gmin stepping methods, and converge only by source stepping.
A sample of the ``steps`` bench then took about 88 s of CPU against the 20 s that
the plan allows (``signoff sim``, schematic, tt). Going straight to source
stepping (``gminsteps=0``) cut a sample to 10 s and gave the same operating
point at tt. At ss_cold, however, source stepping then failed, and the
pseudo-transient fallback settled with the output common mode 204 mV above
``vcm`` at code 0, fine 0, while the default sequence gave 1.4 mV. The benches
are back on the default sequence.

The same fallback also failed two of the 30 mismatch samples of the ``trim`` bench at
ss_cold, code 0, fine 0, with a common-mode error of 206 mV. A transient from code 10
to code 0 in that sample settled within 2 mV of ``vcm``, so the operating point, not
the trim, was at fault. Two changes made every sample converge without the fallback:
a 1 TOhm shunt on every node (``rshunt``), which gives the open source nodes of
the off weights a DC path, and a ``.nodeset`` of the four filter nodes at 0.35 V. The
``trim`` bench then passed all 30 samples at ss_cold, and a ``steps`` sample at tt
took about 39 s of CPU, still above the plan's 20 s (``signoff sim``, schematic).

Mirror pole at fine 0
---------------------

The series resistors put their zero on the code-10 mirror pole at fine 15. At
fine 0 the diode current is 3.5 times lower, the pole falls, and the fixed zero
no longer cancels it. The cutoff at code 10, fine 0 rose, the coarse step from
code 9 to code 10 grew to 1.69, and the overlap of bands 9 and 10 fell to 1.6 %
(``ac`` bench, schematic, tt). Attempts:

1. A second segment of the same length, shorted by an NMOS switch on ``fine3``,
   gave an overlap of 10.2 %. A sweep of all 16 fine codes at code 10 then showed
   the cutoff jumping from 9.20 MHz to 11.15 MHz between fine 7 and 8, a gap that
   no band covers.
2. Three binary segments on ``fine1`` to ``fine3`` kept the largest step at
   7.2 % (tt), but the alternate steps carried the resistor's share.
3. Four binary segments on every fine bit now make the resistance fall in equal
   steps. The ``ac`` bench gave overlaps of 18.5 % or more and a peak of at most
   0.45 dB (ff_hot) over the corners (schematic).


Passband gain at code 0
-----------------------

At code 0, fine 15 the output devices run at about 0.3 uA in weak inversion with
their drains at ``vcm`` and their gates near 0.16 V. The operating point of one
OTA gave g_ds/I_D of about 0.94 per volt for the NMOS output device (DIBL), so the
OTA's DC gain falls to about 23 dB and the filter's gain at fc/10 was -0.67 dB
against the 0.5 dB limit (``ac`` bench, schematic, tt). The DC gain of the biquad
is gm1/gm4 less the output node's loss. The input OTA now has five extra tail
fingers beside the 38 of the others, so gm1 is about 8 % higher than gm4. Over the
corners the ``ac`` bench gave gains at fc/10 from -0.40 dB (code 0, ss_hot) to
+0.40 dB (code 10, ff_hot).


Fine span
---------

The fine span of one OTA was 1.97 at tt and 1.85 at ff_cold (``ota`` bench,
schematic), against 2.0. The tail current spanned 3.38:1 and the pair's gm 2.07:1
at tt, but the ratio of OTA gm to pair gm fell from 1.19 at fine 0 to 1.13 at
fine 15 (1.32 to 1.21 at ff_cold). The standing sink sits on the signal-carrying
gate line, so it adds 0.4 to the sink path's ratio, and the output devices' drains
sit at ``vcm`` while the diode's drain rises with the current. Attempts:

1. Splitting the limiter and fixing ``vcm`` raised the span from 1.85 to 1.96
   (earlier notes).
2. A wider pair (20 um and 24 um against 16 um) gave 2.008 and 2.038 at tt, but
   pulled I_T/gm at fine 0 to 130 mV and 122 mV with HD3 at ff_cold, fine 0 then
   at -40.6 dBc, so it was not kept. Narrower PMOS mirrors lowered the span.
3. The DAC base went from 6 units to 4.27 units with a 38-finger tail, so fine 15
   carries 4.5 times fine 0. The span is now 2.05 at ff_cold and 2.23 at tt, and
   HD3 at ff_cold, fine 0 is -41.2 dBc. The pair's I_T/gm at fine 0 fell to 132 mV
   at tt, below the plan's 145 mV, and HD3 is what the row holds.


Integrated noise
----------------

The integrated output noise at the top code was 221 uV against 150 uV (``noise``
bench, schematic, tt), and is 224 uV with the later changes. The ``.noise`` contributions of each device, integrated
from 1 kHz to 26 MHz, put 29 % of the noise power in the input pairs, 21 % in the
enabled mirror weight (the diode), 24 % in the PMOS mirrors, 8 % in the feed
devices, 4 % each in the output sinks and the smallest gate switches, and under
1 % in the resistors. The pairs alone give 118 uV, which is 8.4 kT/C1, so the
plan's 11 to 12 kT/C1 leaves the rest of the OTA only 35 % of the pairs' noise
power. A mirror OTA whose mirror runs at the pair's current cannot meet that.
Attempts so far:

1. Gate switches no narrower than 3 um: 253 uV to 204 uV (earlier note). The
   1:2 PMOS mirrors taken for power later raised it to 221 uV.
2. PMOS mirrors at a lower gm/I_D (half the width, twice the length): 208 uV.
3. Capacitors and every tail 15.6 % larger (37 tail fingers): 208 uV at
   1.17 mW.

Reaching 150 uV with this OTA takes about 2.2 times the capacitance and the gm,
about 2.2 mW. The row is out of reach under the 1.2 mW power limit with this
topology, and stays on the pending list with its best figure.

Common-mode loop at v1, ff_cold
-------------------------------

Node v1 carries three OTAs on C1, and node v2 one OTA on C2, so the v1 loop
crosses over about four times higher. At ff_cold, code 10, fine 15, the v1 loop
crossed at 41 MHz with 43.7 degrees of margin, and at 44.0 degrees once the plates'
main resistor was shortened (``cmfb`` bench, schematic). Node v1 now has its own
cell, ``cmfb_v1``, whose lag resistors are 70 um against 110 um. The gain above
the lag zero falls to about 2.3 while the DC gain and the output pole stay, and
the worst margin over the corners rose to 52.4 degrees (ff_cold).

Tuning range over the corners
-----------------------------

With the DAC base at 6 units the top cutoff at ss_hot was 9.25 MHz and the bottom
cutoff at ff_cold 105 kHz (``ac`` bench, schematic), so the range over the corners
was 8 % short. At ss_hot the tail kept 95 mV over its saturation voltage, while
the NMOS outputs sat at 0.235 V with their gates at 0.40 V, near triode. The
changes that closed it, in order:

1. DAC base of 5 units and a 38-finger tail: 9.14 MHz at ss_hot, because ``vcm``
   followed the higher fine-15 density down.
2. The ``vcm`` replica kept at 4 units (1.43 uA), which raises ``vcm`` by about
   30 mV and leaves the tail 51 mV over its saturation voltage at ss_cold, fine 15:
   9.86 MHz.
3. The plates' main resistor shortened, and the base narrowed to 4.27 units for
   the bottom: 10.11 MHz at ss_hot and 98.0 kHz at ff_cold, with the power at
   1.12 mW (tt).

Fine steps in the top band
--------------------------

The project's own row holds the largest rise between adjacent fine codes at code
10 to 10 %. With the DAC base at 4.27 units the first step adds 23 % to the tail
current, and the cutoff rises 10.6 % at ss_cold and 11.2 % at ss_hot from fine 0
to fine 1 (``ac`` bench, schematic). Attempts:

1. One switched resistor segment gave a 21 % step between fine 7 and 8.
2. Three binary segments with the base at 5 units gave 8.8 % at most (tt).
3. Four binary segments with the base at 4.27 units give 11.2 % at ss_hot. The
   resistor steps are now equal, and what remains is the DAC's first step.

A larger base would shrink the first step but loses the bottom cutoff at ff_cold,
so the row stays on the pending list.


A skipped loop in the ``ac`` bench
----------------------------------

When the ``ac`` bench's two fine-code loops were merged into one, a ``continue``
inside an ``if`` skipped the inner fine codes: ngspice left the rest of the outer
loop, not only the inner pass, and the post script stopped on the missing file
``ac_c10_f1.dat`` (``signoff sim``, tt). The bench now runs each sweep under a
positive ``if``, and its 36 data files at tt are byte for byte those of the two
loops before.


Start-up at code 0
------------------

At code 0 the output devices and the trim branches carry tens of nA, and the trim
authority follows the code, so after power-up only that current charged the 10 pF
plates of node v2 (about 6 mV/us). ``vcm`` rises with the supply, from 0.30 V at
1.08 V to 0.54 V at 1.32 V at ss and -40 C, so the slowest start is at the top of
the supply range, which no locked corner reaches. There the output common mode took
125 us to come within 20 mV of ``vcm``, against 100 us, and 75.6 us at the locked
ss_cold (``startup`` bench, ``signoff sim`` with ``--at vdd=1.08,1.32``,
schematic). The project's row ``startup_supply_ends`` holds the bench at both ends
of the supply at every corner.

Each ``cmfb`` now has a start-up charger that does not depend on the coarse code. A
sense pair on the two outputs (Msp, Msn) shares a tail of about 0.9 uA from ``vbp``
with a reference device on ``vcm`` (Msr). The sense current above a fixed 0.6 uA
(Mf) is mirrored into both outputs (Mcp, Mcn). In a DC sweep of one ``cmfb`` with
the bias cell and the DAC, every corner at both supply ends, the chargers reach
10 nA when the outputs sit 45 to 70 mV below ``vcm`` and give 0.57 to 0.85 uA per
output 300 mV below it. At ``vcm`` they leak 0.35 nA or less (ff_hot, 1.32 V), and
they stay off for outputs above ``vcm`` and for differential swings up to about
340 mVpp (plain ngspice on the cell netlists, schematic). Attempts:

1. A reference device of 12u/1u against a sense pair of 1u/1u, with a 0.6 uA tail.
   Start-up took 16.3 to 29.4 us over the corners at both supply ends (``signoff
   sim``, schematic), but the ``cmfb`` bench gave 56.6 degrees for v1 at code 10,
   fine 15 against 54.1 degrees without the charger at tt, and 54.1 against 51.7
   degrees at ff_cold. With the reference gate behind an ideal low-pass, used only
   to find the cause, every margin came back within 0.06 degrees. ``vcm`` is a
   diode node of some tens of kOhm, and near the 27 to 38 MHz crossover of the v1
   loop the capacitance on it is part of that loop.
2. The reference gate behind a kit ``rppd`` of 130 kOhm and a 0.5 pF ``cap_cmim``
   moved the margins by up to 3 degrees, because the resistor loads ``vcm`` at high
   frequency. Tying the detector's wells to its tail instead of ``vdd`` moved them
   by up to 1.2 degrees.
3. Sense devices of 0.3u/0.5u and a reference of four such fingers, so the area
   on ``vcm`` fell from 12 to 0.6 um2. Every margin of the ``cmfb`` bench (codes 0,
   5 and 10 by fine 0, 8 and 15) stays within 0.08 degrees of the cell without the
   charger at tt and ff_cold. This is the fix.

The runs of attempts 2 and 3 and of the diagnosis are the ``cmfb`` deck that
``signoff sim`` writes, run in ngspice once with the candidate cell and once with
the former one. Start-up with the fix (``signoff sim``, every corner, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V, before (us)
     - 1.32 V, before (us)
     - 1.08 V, after (us)
     - 1.32 V, after (us)
   * - tt
     - 50.4
     - 77.6
     - 21.8
     - 23.2
   * - ss_cold
     - 75.6
     - 125.4
     - 27.7
     - 32.4
   * - ss_hot
     - 46.7
     - 77.1
     - 24.8
     - 26.0
   * - ff_cold
     - 52.6
     - 75.1
     - 19.1
     - 19.9
   * - ff_hot
     - 27.6
     - 38.8
     - 16.2
     - 17.0

From outputs preset at ``vss`` (``presets`` bench, as ``make presets`` runs it,
schematic), code 0 now recovers in 14.9 us at tt and 19.6 us at ss_cold, against
58.7 us and 71.0 us for the former cell in the same deck, and in 10.1 us to
16.3 us at the other corners. The chargers never pull down, so recovery from
``vdd`` at code 0 is unchanged at 66.5 us (ff_hot) to 164 us (ss_hot), limited by
about 55 nA on 10 pF. It is recorded, not claimed.

In steady state the chargers are off. Each of the following pairs is one deck run
with the former cell and with the fix, at the corner named (schematic). Power at
tt rose from 1.1237 mW to 1.1269 mW, about 1.3 uA for each ``cmfb``. The cutoffs
of the ``ac`` bench at tt moved by less than 0.02 % and the passband gains by less
than 0.001 dB. The integrated noise at tt stayed at 221.8 uV and HD3 at ff_cold,
fine 0 at -41.9 dBc. With the fix, the ``trim`` bench (``signoff sim``, 30 samples
at each of ff_cold, ff_hot and ss_cold) held the output common mode within 4.8 mV
of ``vcm``.


Passband gain under mismatch
----------------------------

The ``gain`` bench takes the gain at fc/10 at code 10, fine 15 and at code 0,
fine 0 in 30 fixed-seed mismatch samples at tt. The first cut gave a mean of
0.196 dB and a sigma of 0.070 dB at code 10 (0.41 dB at three sigma, met), and a
mean of 0.273 dB and a sigma of 0.239 dB at code 0 (1.00 dB, missed against
0.5 dB) (``signoff sim`` of ``gain``, schematic, seed 1). A second draw (seed 2)
gave 0.249 dB at code 0.

Runs with the mismatch switched off (``mm_ok=0``) in every device but one group
split the code-0 sigma as follows (15 samples each, schematic, tt):

=====================================================  ===============
Devices with mismatch                                  sigma at code 0
=====================================================  ===============
mirror array                                           0.205 dB
feed devices alone (5 half-width fingers, 5.8 um2)     0.162 dB
ota_core (pairs, tails, PMOS mirrors, trim branches)   0.088 dB
limiters                                               0.067 dB
weights, switches and cascodes                         0.030 dB
cmfb, bias, DAC and plates                             0.003 dB
=====================================================  ===============

At code 0 every output device runs in weak inversion at about 80 nA a unit,
where the current error is the threshold error over n U_T and does not shrink
with overdrive. The DC gain is gm1/gm4, so it takes the full mismatch of the
feed, sink and standing-sink devices of two OTAs. The kit's NMOS threshold
mismatch of 3.9 mV um makes the 5.8 um2 feed alone about 4.6 % (one sigma).
Attempts:

1. Feed, sink and standing sink at L = 2.2 um with four times the area and the
   same W/L: the code-0 sigma fell to 0.157 dB, but the longer devices carry
   1.4 times (code 10) to 1.9 times (code 0) the current of the 1.1 um fingers,
   so the bottom cutoff rose to 119 kHz and the coarse step at fine 15 missed
   (8.04 %) (``ac`` and ``gain``, schematic, tt). A ratio between unlike
   fingers moves with the inversion level, so this was not kept.
2. Feed, sink, standing sink and limiters as stacks of two unit fingers in
   series, four times the area at the same ratio: sigma 0.205 dB at code 0 and
   a mean of 0.51 dB, because the stacks also raise the output resistance, and
   the extra gate area on the diode node lowered the code-10 mirror pole so that
   the response peaked by 0.71 dB at tt.
3. The feed alone as a stack of two 5-finger unit devices (23 um2): the feed's
   own share fell from 0.162 dB to 0.080 dB, and the whole code-0 sigma to
   0.256 dB (seed 1) and 0.188 dB (seed 2), against 0.239 dB and 0.249 dB for
   the first cut. The remaining share sits in the sinks, the PMOS mirrors and
   the limiters, each of which needs about four times its area as well.

Meeting 0.5 dB at three sigma at code 0 needs the code-0 sigma near 0.15 dB with
the mean centred, which takes about four times the gate area of every output
device on the diode node. At code 10 that adds about 0.6 pF to a node of about
1 pF and moves the mirror pole from about 65 MHz to about 40 MHz. The series
resistors of the plates would have to follow, and the peaking, the 9 to 10 step
and the fine steps all move with them. The row ``gain_spread_bottom`` therefore
stays on the pending list with its best figure. A topology in which gm1 and gm4
share one mirror array (two input pairs into the same diode nodes) would make
the DC gain a ratio of the pairs alone, and is left to a later revision.


Drawn mirror array
------------------

The array is drawn by ``layout/mirror_array.tcl`` from the sizes that
``cells/mirror_array.py`` writes, so the schematic and the layout cannot drift
apart. Failures met while drawing it, with cause and fix:

1. Magic extracts every finger as its own device (about 2,700), and its own merge
   writes ``m=``, which gives all fingers of a device one mismatch draw.
   ``layout/merge_fingers.py`` merges each set of parallel fingers into one device
   of ``ng`` fingers, and the configurations sign off on that netlist through
   their ``extracted`` key (97 devices).
2. ``box values`` takes microns once ``units microns`` is set, so the first drawing
   came out 100 times too large and Magic ran out of memory writing the GDS.
3. ``save`` with a path renamed the top cell to that path. The script saves and
   writes by name from inside ``build/layout``.
4. The gate strip of a single 0.13 um finger and the vdd via pad broke M1.d and
   M2.d (minimum area) and were widened.
5. Tcl divided integer sizes as integers (3/2 = 1), so the gate switches folded to
   2 um instead of 3 um and LVS failed. Every division now takes ``double()``.
6. Some dummy gate stubs missed their tie row once rows were mirrored about row 0,
   so they floated and LVS failed. They now reach the tie row wherever it lands.
7. The centroids were exact on the slot grid but not in microns until rows y and
   -y were stacked as mirror images and the kernels' rows evenly spaced.
8. The first cut had 857 fF and 909 fF of wiring on ``d1`` and ``d2``, mainly from
   neighbouring Metal2 tracks and Metal3 columns and from ``d1`` beside ``d2``.
   Spreading the tracks, placing ``d1`` and ``d2`` at opposite ends of each band
   with a free level beside them and free neighbours for their columns brought
   them to 453 fF and 474 fF, at about 13 % of the area.
9. Magic prints errors and carries on. ``make layout`` runs the script under
   ``catch``, searches the log and deletes the GDS on any error.
10. The ``array`` bench first drove both halves in phase, which hid the 21 fF
    between ``d1`` and ``d2``. It now drives them in opposite phase.

Mirror pole after extraction
----------------------------

The schematic had carried 20 fF on each diode node. The drawn array puts about
470 fF of wiring on each, and the gate lines of the weights carry 100 fF to 530 fF
more, much of it coupled to the diode nodes. The code-10 pole of the array alone
fell from 53.5 MHz (schematic, no wire loads) to 32.3 MHz at tt, and from 44.4 MHz
to 26.8 MHz at ff_hot (``array`` bench, ``signoff sim --samples 0``). In the filter
the excess phase of one OTA at the code-10 cutoff rose from 21 to 32 degrees at
ff_hot (``ota`` bench, schematic against extracted array), and the top band peaked
by 3.1 dB at ff_hot against 0.43 dB on the schematic (``ac`` bench, extracted
array, plate resistors 1.2 times the first cut). Attempts:

1. Plate resistors 1.6 times the first cut: 2.21 dB at ff_hot.
2. Plate resistors 1.75 times the first cut: 1.93 dB at ff_hot, while the fixed
   on-resistance of the closed segment switches kept the fine-15 resistance from
   following.
3. Every segment and every switch resistance 1.7 times the first cut (switches
   narrowed by the same factor): 2.05 dB at ff_hot, 0.34 dB at tt and 0.13 dB at
   ss_hot, with the channel select at 26.7 dB at tt. The full ``signoff run``
   on it also missed the coarse steps under mismatch (9.05 %, the step from code
   9 to 10 at fine 8) and HD3 at ff_cold, fine 0 (-38.2 dBc, with the response
   peaking 0.52 dB there).
4. The four switched segments 1.8 times attempt 3 and the main segment 1.6 times:
   the peaking at ff_hot fell to 0.33 dB at fine 0 and 0.77 dB at fine 15, with
   the top cutoff at ss_hot at 10.37 MHz (``ac``, extracted array). The full run,
   however, over-compensated fine 0: the channel select fell to 17.4 dB at tt
   (the ``main`` bench runs at fine 0), the coarse steps at fine 0 reached 11.9 %
   at ff_cold and HD3 at ff_cold -40.0 dBc. A main segment twice attempt 3's gave
   0.57 dB at ff_hot but left the top cutoff at 10.09 MHz. The plates were
   returned to attempt 3, which is what the filter now carries.

Removing the wiring capacitance of the diode nodes from the extracted netlist
(diagnosis only) brought ff_hot back to 0.63 dB, and removing that of the gate
lines to 0.86 dB. The series zero R C scales with the passives, which are at
their lowest at ff_hot (bcs), while the pole is at its lowest hot, so a passive
zero that suits tt leaves ff_hot under-compensated and one that suits ff_hot
over-compensates ss_hot, where the top cutoff is only 6 % clear of 10 MHz. The
peaking at ff_hot at fine 15 needs either about half the wiring on the diode nodes
or a zero that tracks the transistors (for example a triode MOS resistor biased
from the diode current), and stays on the pending list.

The same run showed one trim sample at ss_cold 46 mV off ``vcm``: its operating
point failed every gmin and source stepping and fell back to an unsettled
transient operating point. A ``.nodeset`` of the four trim lines at mid-supply in
the fixture made all 30 samples converge, with the common-mode error at 4.8 mV or
less (``trim``, extracted array, ss_cold).


Noise budget
------------

The ``noise_budget`` bench (``make noise-budget``) integrates every noise
generator of every device from 1 kHz to twice the cutoff at the top code, fine 15,
and sums them by device group. The generators add up to the total within 1 %, or
the bench fails. At tt:

=====================  ==================  =====================
Group                  Schematic (uV rms)  Share of the power
=====================  ==================  =====================
input pairs            114.6               29.9 %
PMOS mirrors           103.0               24.2 %
mirror weights         98.1                21.9 %
sinks and standing     51.8                6.1 %
feed stacks, cascodes  50.6                5.8 %
gate switches          45.1                4.6 %
trim branches          33.4                2.5 %
limiters               27.4                1.7 %
source switches        23.5                1.3 %
testbench sources      21.1                1.0 %
plate resistors        19.4                0.9 %
cmfb, bias and DAC     0.2                 0.0 %
total                  209.5               100 %
=====================  ==================  =====================

These figures come from ``signoff sim --schematic`` of ``noise_budget`` (the
mirror array as its schematic, with the drawn array's plate resistors, cutoff
12.0 MHz). On the extracted array the total is 226.1 uV at a cutoff of 14.1 MHz,
of which the array's devices, which the extraction names without their schematic
groups, give 145.8 uV (41.6 %) and the rest splits as on the schematic
(``signoff sim`` of ``noise_budget``). The plan's 11 to 12 kT/C1 left the OTA 35 %
of the pairs' noise power beyond the pairs, while the mirror chain adds more than
twice the pairs' share. The first cut's analysis and three attempts stand (see
"Integrated noise"), and the row stays on the pending list.


Crossing corners
----------------

``make crossings`` runs the ``ota``, ``cmfb``, ``startup`` and ``ac`` benches of
the filter and the ``array`` bench of the drawn array at four corners beyond the
locked five (extracted array, every other cell schematic). Its last run, on the
drain-switched array with the plates on triode returns, gave the table below. It ran
before the operating-point transient was lengthened to 200 us, with the
``cmfb`` bench's series loop breaks.

===========  =======  ====  ==========  ========  =======================================
Corner       Process  vdd   Temp (C)    Passives  Rows missed (figure)
===========  =======  ====  ==========  ========  =======================================
ss_cold_hv   ss       1.32  -40         wcs       ``fine_step_top`` (14.1 %),
                                                  ``rejection_every_code`` (20.1 dB)
ff_hot_lv    ff       1.08  85          bcs       ``fine_step_top`` (13.2 %)
ss_hot_bcs   ss       1.08  85          bcs       ``fine_step_top`` (14.8 %)
ff_cold_wcs  ff       1.32  -40         wcs       ``fine_step_top`` (12.4 %),
                                                  ``rejection_every_code`` (21.2 dB)
===========  =======  ====  ==========  ========  =======================================

Both rows that missed stand on the pending list for the locked corners. The least
margins elsewhere were ``cmfb_middle_codes`` at 50.9 degrees (ff_hot_lv),
``gain_bottom`` at -0.42 dB (ss_hot_bcs), ``butterworth`` at 0.25 dB (ff_hot_lv),
the bottom cutoff at 80.1 kHz (ff_cold_wcs) and the top cutoff at 13.1 MHz
(ss_hot_bcs). Start-up stayed within 36 us at both supply ends. The array alone
kept its code-10 pole at 57.9 MHz or more, and its largest step error is 7.6 % at
ff_hot_lv, the code 0 to 1 step, where the off weights' leakage at 85 C is largest.
The row ``array_step`` takes tt only, so the case is listed here rather than held by
a row.


Feed stack
----------

The feed stack of attempt 3 under "Passband gain under mismatch" is kept,
because the stack also widens the tuning range. At code 0 its two unit devices
see less drain-induced current than the half-width fingers, and at code 10 more,
so the bottom cutoff at ff_cold is 86.4 kHz and the top cutoff at ss_hot
10.99 MHz on the extracted array (``signoff run``, extracted array, plates of
attempt 3 under "Mirror pole after extraction"), where the half-width feed gave
100.7 kHz and 10.61 MHz. The weaker source path at code 0 leaves the trim less
room: in the 30 samples at ff_cold three draws end more than 20 mV from ``vcm``
(worst 38.0 mV, with the v2 trim steered 446 mV to its limit), against 5.6 mV for
the first cut. A smaller standing sink would restore the room but lowers gm by
about 8 % and the top cutoff with it, and a larger limiter dumps more current than
the power limit leaves. The clamp on ``vcm`` (see "Bottom cutoff at light load")
later took the excess drain voltage off the output devices at 1.32 V, and with it
the worst sample at ff_cold fell to 9.0 mV.


Common-mode loop at the middle codes
------------------------------------

The ``cmfb`` bench runs both common-mode loops at coarse codes 0, 5 and 10 by fine
codes 0, 8 and 15, and the row ``cmfb_middle_codes`` holds the least of those
margins to 45 degrees. With one lag section in ``cmfb_v1`` the v1 loop kept
56.8 degrees or more at the code ends, but fell to 43.5 degrees at ss_cold (code 0,
fine 15), 45.6 degrees at tt (code 0, fine 15) and 46.8 degrees at ff_hot (code 5,
fine 15). The same deck run over all eleven coarse codes by fine 0, 4, 8, 12 and 15
found lower margins between the sampled codes: 42.8 degrees at tt (code 2, fine 15),
42.9 degrees at ss_cold (code 1, fine 15) and 43.3 degrees at ff_hot (code 3,
fine 15).

The deck also recorded the amplifier's gain to ``vctl - vctlb`` and, with a test
current into both lines, its output impedance. At tt that impedance fits within
about 1 % to 100 kOhm at DC, the lag section (32 kOhm and 0.96 pF, so a pole near
1.3 MHz and a zero near 5.2 MHz) and 147 fF of trim gates on each line at code 10.
The section's phase dip, and above its zero the pole of the trim gates against the
24 kOhm that remain, hold the lag of the control lines at 30 to 40 degrees from
1 MHz up to 27 MHz, where code 10, fine 15 crosses over (tt). Only code 0, fine 0,
at 0.47 MHz, sees less (17 degrees). The trim path adds about 9 degrees of lag at
code 0, while the plates' series resistors give it 14 to 21 degrees of net lead at
code 10, so the codes between them keep the least margin. At code 2, fine 15 the
control lines take 40.2 degrees, the amplifier 1.3 degrees and the trim path
5.7 degrees.

A model of the loop showed that one section cannot cure this at the present
0.94 pF per side. The model takes each code's measured amplifier transconductance
and trim path and replaces the output impedance by a candidate network (fitted to
the deck with the schematic mirror array, 55 codes, every corner). The best single
section reached 41.8 degrees, and one with 3.8 pF per side 48.9 degrees. Two
sections that take the gain step in two parts reached 52.9 degrees with 1.9 pF per
side in all.

One design attempt was made, and it is the fix. R2a and Ca (R2b and Cb on the other
side) became 115 um and 15 um square, about 59 kOhm and 0.34 pF with the zero near
8 MHz. A lower section was added on each side, R3a with C3a of 190 um and 32 um
square, about 97 kOhm and 1.5 pF with the zero near 1.1 MHz. No DC current flows in
either section, so the DC gain of 7 to 11, the operating point and the trim lines
stay as they were. On the deck with the schematic mirror array, before the feed
stack, the least margin over the 55 codes rose from 40.2 to 51.2 degrees
(ff_cold). The table gives the margins with the drawn array. The nine-code figures
before the fix come from the ``cmfb`` deck that ``signoff sim`` writes, run in
ngspice with the former cell, and after it from ``signoff sim``. The 55-code
figures come from that deck extended to the 55 codes, v1 loop only, run once with
each cell. All are on the extracted array with every other cell schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nine codes, before (deg)
     - Nine codes, after (deg)
     - 55 codes, before (deg)
     - 55 codes, after (deg)
     - Code ends, before (deg)
     - Code ends, after (deg)
   * - tt
     - 45.6
     - 54.3
     - 42.8
     - 54.3
     - 58.7
     - 56.2
   * - ss_cold
     - 43.5
     - 54.2
     - 42.9
     - 54.2
     - 57.4
     - 55.2
   * - ff_hot
     - 46.8
     - 54.1
     - 43.3
     - 53.5
     - 56.8
     - 54.1
   * - ss_hot
     - 56.9
     - 62.6
     - 53.2
     - 62.6
     - 68.0
     - 65.7
   * - ff_cold
     - 54.5
     - 55.1
     - 54.5
     - 55.1
     - 57.5
     - 55.1

The code ends give up 2.2 to 2.7 degrees, because the gain at the code-10 crossover
is a little higher. The least margin of the v2 loop moves by less than 0.01 degrees
and is 57.7 degrees (ff_hot, code 5, fine 15). At ff_cold, codes 0 to 5 run with
the v1 trim steered about 100 mV off balance with the drawn array (see "Feed
stack"). The loop there has a DC gain near 10 and crosses over near its own pole,
so codes 0 to 3 show margins of up to 103 degrees.

At the crossings, ff at 1.08 V gives 51.9 degrees at 85 C and 53.8 degrees at
-40 C, against 44.4 and 45.2 degrees with the former cell (``signoff sim`` with
``--at vdd=1.08``). The least margins of ss_cold_hv (47.6 degrees) and ff_cold_wcs
(45.3 degrees) are at code 10, fine 8, where the loop crosses over at about 56 MHz,
above its fine-15 crossover, and the former cell gives the same within
0.1 degrees.

Nothing else moved in steady state. Each pair below is one deck run with the former
cell and with the fix, or ``signoff sim`` with the fix, on the extracted array:

* Power at tt stayed at 1.127 mW.
* The cutoffs of the ``ac`` bench at tt and ff_hot moved by less than 0.005 %, and
  the gains and the peaking by less than 0.0001 dB.
* The integrated noise at tt stayed at 228.1 uV, and the cmfb group of
  ``noise_budget`` gives 3.0 uV of its 226.1 uV.
* Start-up at both supply ends moved by less than 0.005 us at every corner, and
  lies between 18.4 us (ff_hot, 1.08 V) and 37.0 us (ss_cold, 1.32 V).
* The ``trim`` bench (30 samples) kept the control lines 281 mV or more from the
  rails at ff_cold, ff_hot and ss_cold. Its common-mode error was 8.9 mV at ff_hot,
  4.8 mV at ss_cold and 38.0 mV at ff_cold, against 39.0 mV for the former cell in
  the same samples (see "Feed stack"). The samples differ slightly because the four
  added passives take mismatch draws of their own, so the devices netlisted after
  them draw other values.


Preset recovery with the drawn array
------------------------------------

With the feed stack, the drawn array and the plates as built, the ``presets``
bench (``signoff sim`` at each corner, extracted array, every other cell
schematic) gave these recovery times to within 20 mV of ``vcm``:

=========  ==================  ==================  ===================
Corner     Code 0, from vss    Code 0, from vdd    Code 10, either rail
=========  ==================  ==================  ===================
tt         18.8 us             109.5 us            0.62 us
ss_cold    19.0 us             168.5 us            0.75 us
ss_hot     17.7 us             149.9 us            0.78 us
ff_cold    29.1 us             77.7 us             0.47 us
ff_hot     14.7 us             42.1 us             0.52 us
=========  ==================  ==================  ===================

Recovery from ``vdd`` at code 0 is limited by the code-0 currents on 10 pF, because
the start-up chargers only pull up. It is recorded here and not claimed by a row.


OTA model: one mirror pole was not enough
-----------------------------------------

The first cut of ``model/ota.va`` lagged the pair current by one pole, fitted to
the OTA's short-circuit transconductance from a thirtieth to four times each code's
cutoff. At code 10 the fit missed the measured response by up to 10 % at twice the
cutoff: the phase at the cutoff was 30 degrees while the magnitude had fallen only
10 %, which no single pole gives. Half of each output current runs through the
array's one-unit device alone and half through the PMOS 1:1 mirror as well, so the
response is a mirror pole times the mean of a direct path and a path with a second
pole. The feed cascodes add a third pole. The model now has all three (``fx``,
``fp``, ``fq``), and the fit is within 0.3 % at every code (``model`` bench, tt,
extracted array).

The first comparison then gave 2.08 % at code 10 (``signoff sim`` of the ``model``
bench at tt), against 0.2 % or less at the other codes. The transconductance had
been taken against the source voltage, before the fixture's 1 kOhm, and the code-10
value was then taken again from the fine sweep, which had no correction for it. At
11 MHz the 135 fF input of each side takes 0.9 % of the signal across that resistor.
The block bench now divides the output current by the voltage at the gates, and
the input and output admittances by the voltage at their own nodes. The largest
difference fell to 0.82 %, at code 10.

The parasitics that the model carries are larger than the first estimate suggested:
each side of an OTA has about 190 fF at its output and 135 fF at its input, and each
common-mode loop adds 16.5 fF of sense load on each side of its node. Node v1 holds
three outputs, two inputs and one sense, about 0.87 pF on each 4.9 pF plate of C1 as it then stood, so
leaving them out would move the cutoff by about 8 %.

Model sweep: sweep windows and record lengths
---------------------------------------------

The first ``make sweep`` failed at four corners, and each failure stopped the run
with its reason. At ss_cold and ss_hot the model's sweep started at a twentieth of
the nominal cutoff of code 0, above a tenth of the lowest cutoff (41.6 kHz at
ss_cold, fine 0), where the cutoff measure takes its reference. At the other
corners the transient kept exactly the four periods that the HD3 measure needs, and
rounding left the record a hair short. The model sweep now starts at a fiftieth of
the nominal cutoff, and each transient keeps a tenth of a period more than it
analyses.

The first sweep took fine codes other than 8 from the code-10 fine sweep alone,
scaling every code's gm and poles by the same curve and its output conductance by
its gm. Against the ``ac`` bench of the sign-off run at tt, its cutoffs were up to
4.6 % low at fine 0 and 2.6 % high at fine 15 at code 0, although the same model
agreed within 0.2 % at fine 8. Measuring gm at every code at fine 0 and 15 did not
move them. The output conductance was the cause: at code 0 it is 12 % of gm on each
side, three outputs load node v1, and it does not follow gm as the tail current
changes. The sweep now measures gm, the poles and the input and output admittances
at every code at fine 0 and 15 too, and interpolates between fine 0, 8 and 15. Its
largest difference from the transistors at tt became 0.66 % at fine 0 and 1.14 % at
fine 15, both at code 10 (``signoff sim benches/sweep.toml sweep`` at tt against the
sign-off run's ``ac`` bench, extracted array).

Tuning register: Verilator's start-up state
-------------------------------------------

Run in Verilator from its default all-zero state, the logic bench failed its first
check: before the first clock edge the outputs read coarse 0, fine 0 and en 000000.
The synchroniser's output starts low, so the asynchronous reset of the output
register sees no falling edge, and Verilator, unlike Icarus, does not treat the
start as one. Silicon holds the register in reset while that line is low. The
Verilator run of the bench now starts every flip-flop at 1
(``+verilator+rand+reset+1``), so the reset edge happens, and unknown power-up
values are left to the Icarus reset test, which counts every unknown output bit.

Co-simulation: one Icarus run for each ngspice process
------------------------------------------------------

In the ``cosim`` bench an operating point ahead of the transient used up the Icarus
run inside ``d_cosim`` (the transient stopped with "This VVP simulation has already
run and can not be reused"). The deck now finds the cutoff of the loaded code with
plain drivers at coarse 10, fine 8, and only then puts the register in their place
with ``alterparam`` and ``reset`` for the one transient. Also, ``d_cosim`` holds every
output low until its first time step, so the operating point saw every weight off.
The wrapper inverts the bits that are high in reset and the deck's port list
inverts them back, so the operating point sees the reset code (coarse 5, fine 8).

Model block bench: the common-mode loop's charger on its sense pins
-------------------------------------------------------------------

After the admittances were measured at fine 0 and 15, the sweep still put the model's
cutoffs 18 % under the transistors' at code 0, ff_hot, and 5 % under at code 10, at
every fine code, while the other corners agreed within 1.5 %. The block bench held
the OTA's outputs 330 mV under ``vcm`` there. Each common-mode loop sensed its
outputs through 1 GOhm into 1 uF, to leave the loop open at AC, but the loop's
start-up charger drives the same sense pins, and its leakage at 85 C across 1 GOhm
lifted the sensed level by that much. The sense resistor is now 1 MOhm, whose
conductance the fit takes off the output admittance exactly, and the block bench
reports each OTA's output common mode at code 0, fine 8 and fails beyond 20 mV. At
ff_hot the error fell to 5.4 mV, and the model's cutoffs to within 1.8 % of the
``ac`` bench at fine 0 and 15 (``signoff sim benches/sweep.toml sweep`` at ff_hot
against the sign-off run's ``ac`` bench, extracted array).

Drain switches on the large weights
-----------------------------------

Every weight's drain sat on the diode node, so at code 10, where x^0 alone is the
diode, ``d1`` carried 474 fF of drawn wiring, the drain junctions of the off weights
and their overlap to gate lines held at vss. The weights x^5, x^7 and x^9 conduct
only at codes 0 to 5, where ``d1`` sits lowest, so each now reaches ``d1`` through an
NMOS drain switch on its own enable, at a hub at the end of the last source-switch
row of its half. x^0, x^1 and x^3 stay on ``d1`` and the source switches stay, so
the off weights remain stacked against leakage at ff_hot.

Each switch is sized for under 20 mV at the full branch current (30.7 uA) at the
code where its weight conducts alone, at ss_cold and fine 15, where ``d1`` sits
highest. The table gives the drops from an operating point of one OTA with its
common-mode loop (schematic, a scratch deck beside the ``ota`` bench). At ss_hot the
drops are 10.5 mV to 11.9 mV, because ``d1`` sits 90 mV to 115 mV lower there.

.. list-table::
   :header-rows: 1

   * - Weight
     - Code
     - ``d1`` (V)
     - Switch
     - Drop at ss_cold (mV)
   * - x^5
     - 5
     - 0.336
     - 6.0/0.13 um, 4 fingers
     - 18.7
   * - x^7
     - 3
     - 0.307
     - 5.0/0.13 um, 4 fingers
     - 18.7
   * - x^9
     - 1
     - 0.282
     - 3.8/0.13 um, 2 fingers
     - 19.1

The wiring on ``d1`` fell from 473.8 fF to 246.5 fF (256.7 fF on ``d2``), and the
whole diode node at code 10 from 1.77 pF to 0.79 pF at tt (0.82 pF at ff_hot), read
from the node admittance in a copy of the ``array`` deck. The code-10 pole of the
array rose from 31.3 MHz to 68.6 MHz at tt, from 26.0 MHz to 57.5 MHz at ff_hot and
from 47.5 MHz to 136.7 MHz at ss_cold (``array`` bench, ``signoff sim --samples 0``,
extracted). The worst step of the array alone in 30 samples at tt is 5.65 %, and the
area grew from 37,321 um2 to 40,398 um2. Failures on the way, with cause and fix:

1. The first switches, 5.2 um and 4.4 um wide, dropped 22.0 mV and 21.7 mV on x^5
   and x^7. They were widened to 6.0 um and 5.0 um.
2. With the switches appended after the output devices' sources and no hub, DRC and
   LVS passed, but the pole reached only 65.0 MHz at tt and 54.6 MHz at ff_hot, with
   845 fF effective on ``d1``. The columns of ``d1`` and ``d2`` had both landed on the
   right, side by side, and their 18 fF of coupling counts twice for a differential
   signal.
3. One hub at the right end of the row made it worse. Its tracks flipped the side
   vote, ``d1`` moved its column to the left, and its hub track grew to 131 um. The
   hub is now split by half, and each half's gate lines and switched drains are
   pinned to its own side.

Pole Q in the lower bands
-------------------------

In the ``ac`` sweeps of the design before this change, the phase at the -3 dB
frequency at fine 15 was -74.7 degrees at ss_hot, code 0, and about -77 degrees at
ss_cold, codes 0 to 5, against -90 degrees for a Butterworth. The attenuation at 4 fc
was 20.7 dB to 21.8 dB there, against 24.1 dB for a Butterworth, and the DC gain
-0.43 dB at ss_hot, code 0, fine 15. The ``ac`` bench now fits a second-order
low-pass to each response up to its cutoff and prints the pole Q of every code.

The cause is the output conductance of the NMOS sinks. The output devices of the
array (L = 1.1 um, VDS near 0.3 V) run in weak inversion at the low codes, where
drain-induced barrier lowering gives them a gds/ID of 0.9 to 1.1 per volt, against
0.026 per volt for the PMOS mirror outputs. At tt, code 0, fine 15 each output sees
0.36 uA in its sink with 0.33 uS and 0.145 uA in its standing sink with 0.13 uS
(operating point of the ``ac`` deck). That loss on both nodes damps the pole Q
to about 0.6 at fine 15, most at the slow corners.

Two fixes were weighed before the capacitor ratio was changed:

1. A sink of two stacked devices halves gds, but its ratio to the weight drifts
   13.5 % between weak and strong inversion and it adds about 0.5 pF to the diode
   node (estimate, not built).
2. A lower gm3 raises the Q as the capacitor ratio does, but it changes the bias
   of one OTA against the other three.

C1/C2 is now 0.61 (C1 2.7 pF, C2 4.45 pF differential) in place of 0.5, which puts
the nominal Q at 0.78 and the damped Q of codes 0 to 7 at 0.66 to 0.81 over the
corners. The least attenuation at 4 fc over codes 0 to 7 is 22.64 dB (ss_hot,
code 0, fine 15), and the bottom gain -0.42 dB at ss_hot (``ac`` bench at each
corner, ``signoff sim``, extracted array). The project row ``rejection_every_code``
now holds the attenuation at 4 fc to 22 dB at every code at fine 0 and 15. The
higher nominal Q lifts the -3 dB point of code 0, and the bottom cutoff at ff_cold
rose from 86.4 kHz to 96.9 kHz with 0.5 pF on each output (see "Bottom cutoff at
light load" for the unloaded case).

Plate zero over the corners
---------------------------

With the drain switches the code-10 mirror pole sits at 3.6 times the top cutoff at
ff_hot (57.5 MHz against 15.9 MHz at fine 15), 5.0 times at tt and 12.5 times at
ss_cold (136.7 MHz against 10.9 MHz). The plates' series zero must sit near the pole
where the pole is low, and well above 4 fc where the pole is far, because above the
zero the plate turns resistive and the roll-off flattens. The ``rppd`` resistors
were 10 % low at the fast corners and flat in temperature, so they go the wrong way.
The figures below come from scratch copies of the ``ac`` deck at codes 9 and 10 with
the plates replaced, at each corner, on the extracted array.

1. Every segment and switch of both plates scaled by one factor, with equal R C on
   both plates: peaking at ff_hot, fine 15 needs at least 0.93 of the former
   resistance for 0.4 dB (0.525 dB at 0.8, 0.338 dB at 1.0), while ss_cold needs at
   most 0.56 for 22 dB at 4 fc (22.7 dB at 0.5, 20.4 dB at 0.65). The segment law,
   linear in the fine code, also over-compensates fine 8, where the channel select
   runs: 21.7 dB at 4 fc at tt with 0.75. No factor meets both corners.
2. The resistors replaced by an NMOS in triode from each plate's bottom plate to
   vss, its gate ``vz`` from a replica of the code-10 diode (a PMOS of 0.105 of the
   tail into one weight finger), so that its conductance follows the diode's gm over
   the fine code, process and temperature. With 18 fingers on each C1 plate,
   peaking at ff_hot was 0.42 dB and the attenuation at 4 fc at ss_cold 20.6 dB,
   against 0.53 dB and 21.6 dB with 20 fingers. Fine 8 at tt gives 25.5 dB.
3. The replica at half and at twice the current density, and the triode at
   L = 0.5 um. The two densities left the spread between ff_hot and ss_cold as it
   was. The short device, with 8 fingers, over-compensated every corner (11 dB to
   20 dB at 4 fc) and was not refit, because its threshold no longer matches the
   weights'.

The triode return of the second attempt is what the filter now carries, with 17
fingers on each C1 plate and 28 on each C2 plate (equal R C). The tracking leaves the
diode node's own capacitance, 0.82 pF at ff_hot against 0.51 pF at ss_cold, which
moves the pole by a factor of 1.6 that no gm follows. The fast corners are therefore
compensated and the slow corners over-compensated at the top codes. In the ``ac``
bench at each corner (``signoff sim``, extracted array) the peaking is at most
0.355 dB (ff_cold), the channel select 24.9 dB at tt (``main``), and the attenuation
at 4 fc 19.96 dB at ss_cold (code 10, fine 15) and 20.58 dB at ss_hot (code 10,
fine 0). The row ``rejection_every_code`` is therefore on the pending list. A zero
that also follows the diode node's capacitance, or less capacitance on that node
that depends on the inversion level, would be needed.

The fine steps of the top band now follow the DAC alone. The first step adds 23 % to
the tail current, and the cutoff rises by 13.7 % at tt and 14.9 % at ss_hot, where the
old segments had held it to 11.45 % at worst. The row ``fine_step_top`` stays on the
pending list with these figures.

Common-mode lead in the amplifiers
----------------------------------

The plates' series resistors gave the code-10 common-mode loops 14 to 21 degrees of
lead, and those loops kept only 54 to 56 degrees. Each common-mode amplifier now
carries its own lead: a second pair copies each sense pair (2/0.5 um), each runs at
1.02 uA on its own tail (7.7/8 um), and a 0.15 pF ``cap_cmim`` joins the two tails
of a pair. Above about 10 MHz the tails are joined and the pairs add about 45 % to
the amplifier's transconductance, which puts a loop zero near 7 MHz. At DC the tails
fix their currents, so the DC gain still follows gm over the corners. The main tails
fell to 4 uA so that each cell draws the 12 uA it drew before, and the load
resistors grew to 340 um (about 175 kOhm) to hold the DC gain. The lag networks are
unchanged.

The cells were fitted with the plates' resistors at 1.0, 0.5 and 0.3 times their
former values, so that the margin no longer rests on them. The table gives the least
margin of either row at each corner (``cmfb`` bench, ``signoff sim``, extracted array
before the drain switches, other cells schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.0, before (deg)
     - 1.0, after (deg)
     - 0.3, before (deg)
     - 0.3, after (deg)
   * - tt
     - 55.0
     - 53.1
     - 48.7
     - 52.0
   * - ss_cold
     - 55.0
     - 52.7
     - 49.9
     - 51.4
   * - ff_hot
     - 55.3
     - 54.2
     - 47.4
     - 51.6
   * - ss_hot
     - 63.6
     - 63.6
     - 59.1
     - 63.2
   * - ff_cold
     - 58.6
     - 60.2
     - 47.4
     - 51.0

Failures on the way, with cause and fix:

1. A capacitor from each tail to ``vctlb`` (0.35 pF) loaded ``vctlb`` more than it
   fed forward, and the worst margin fell to 45.4 degrees at tt with the plates at
   0.3.
2. Resistor degeneration of split main tails (60 um ``rppd`` with a 15 um
   ``cap_cmim``, 490 um loads) gave 52.3 to 57 degrees, but the DC gain no longer
   followed gm (10.29 against 12.26 at ss_cold), and the trim error at ss_cold rose
   to 5.64 mV.
3. The same with 650 um loads restored the cold gain, but the gain at ff_hot rose to
   12.1 against 9.83 and the margin fell to 47.2 degrees.
4. The lead pairs with 440 um loads came out 21 to 23 % high in DC gain, with 47.1
   and 48.5 degrees. 340 um loads fixed it.

Operating point without the plate resistors
-------------------------------------------

With the triode returns the operating point of the whole filter no longer converged
at ss_cold for codes 0 to 8: gmin and source stepping failed and ngspice fell back to
a transient operating point. Tying the plates' bottom plates to vss gave the same
failure, while the former plates converged, so the filter nodes had taken their
conditioning from the ``rppd`` model's path to its body terminal. A 1 GOhm shunt on
every node, a ``.nodeset`` of the trim lines and ``vz``, and more iterations each left
some codes failing. The transient that ngspice then runs for the operating point
lasted 10 us by default, which left the code-0 common mode at v2 14 mV to 44 mV off
at ss_cold. The sign-off configuration now gives it 200 us (``optran`` in its
``.spiceinit`` lines), and the error fell to 1.4 mV. In the ``cmfb`` bench, however, each loop was
broken by a 1 GH inductor and driven through 1 F, which hold the sense nodes during
the transient, so that run left the common mode 300 mV off at code 5 and its margin
unmeasured. The bench now injects a common-mode source in series with each sense,
so every loop is closed at DC and the operating point is the filter's own. The sense
inputs are gates, so the ratio of the node to the sense voltage is the loop gain,
with the sense load now on the node as it is in the filter. At tt the two methods
agree within 0.3 degrees (56.37 and 52.73 degrees against 56.10 and 52.53).

Model sweep after the drain switches
------------------------------------

``make sweep`` now stops at tt, ff_hot and ss_hot: the transconductance fit of the
fine sweep at code 10, fine 0 is off by 2.34 % (tt), 2.87 % (ff_hot) and 2.81 %
(ss_hot) against the bench's own 2 % check, worst at the top of the sweep (44 MHz at
tt). More starting points gave the same fit, so the model's three poles no longer
describe the OTA there. At ss_cold and ff_cold the sweep completes (1.49 % and
1.33 %), and the ``model`` bench of the sign-off run, which fits fine 8, stays within
0.52 %. The model needs a further term for the drain-switched array before the sweep
can be rerun, so the datasheet's code-to-cutoff table, the model curve of its HD3
plot and its model spectrum still come from the sweep of the design before the drain
switches and the triode returns.

Bottom cutoff at light load
---------------------------

The ``ac`` bench took the bottom cutoff with 0.5 pF on each output, the heaviest
load that the datasheet allows. The load adds to the 8.9 pF of each C2 plate, so an
unloaded filter is faster: at ff_cold, code 0, fine 0 the cutoff was 97.0 kHz with
the load and 102.4 kHz without it (scratch copy of the ``ac`` deck, extracted array).
The bench now takes code 0, fine 0 a second time with nothing on the outputs, and the
project row ``cutoff_low_unloaded`` holds that cutoff to 100 kHz at every corner.

The miss sits at the high supply. At ff, -40 C the loaded code-0 cutoff is 81.6 kHz
at 1.08 V and 97.0 kHz at 1.32 V, and the code-10 cutoff at fine 0 moves from
8.47 MHz to 9.63 MHz (same scratch deck, ``--at vdd``). The bias cell puts ``vcm`` a
fixed PMOS stack below ``vdd``, so ``vcm``, and with it the drain voltage of every
output device, rises from 0.40 V to 0.64 V. At code 0 the output devices run in weak
inversion at tens of nA, where drain-induced barrier lowering turns that voltage
into current beyond the diode's, so the division falls and gm rises. Attempts:

1. A smaller DAC base (3.9 units, the LSB 2 to 3 % larger so that fine 15 keeps its
   current, and bit 0 at 0.9 LSB so that the first step stays near 23 %) cut the
   fine-0 tail current by 7 %, but the loaded code-0 cutoff at ff_cold fell only
   from 97.0 kHz to 94.8 kHz (scratch deck). The binary version (base 3.9, bit 0
   at 1 LSB) gave 94.6 kHz, with a first step of 25.6 % in tail current against
   23.4 %. The pair's current is not what lifts code 0 at the high supply, so
   neither was kept.
2. An NMOS diode (0.3/10 um) from ``vcm`` to vss lowered ``vcm`` at ff_cold from
   0.636 V to 0.556 V, and the unloaded cutoff to 98.0 kHz (``ac`` bench at
   ff_cold, ``signoff sim``). Its knee is soft, so it also lowered ``vcm`` by 26 mV
   at tt and 4 mV at ss_hot, and the top cutoff with it. Not kept.
3. A PMOS (6/2 um) from ``vcm`` to vss with its gate on vss and its body on
   ``vdd``, whose body effect puts the knee above the typical ``vcm``. It draws
   under 1 nA at 1.08 V, 0.12 uA at tt and 1.4 uA at ff and 1.32 V, where it
   lowers ``vcm`` by 106 mV (ff_cold) and 128 mV (ff_hot); at tt ``vcm`` falls by
   11.5 mV to 0.437 V (operating point of the bias cell, scratch deck). This is
   the fix.

With the clamp, the ``ac`` bench at ff_cold gives 96.50 kHz unloaded and 91.49 kHz
loaded, and the top cutoff at ss_hot is unchanged within 0.2 % (``signoff sim``,
extracted array). The lower drain voltage also takes the excess current off the
sinks that the trim had to return: the worst common-mode error at code 0, fine 0
under 30 samples fell from 27.4 mV to 9.0 mV at ff_cold (4.3 mV at ss_cold, 5.8 mV
at ff_hot), with every trim line at least 458 mV from its rail. A copy with the
clamp's gate tied to ``vdd``, so the same mismatch draws with the clamp off, gave
27.5 mV, so the change comes from ``vcm`` and not from the draws. The cost is in
the common-mode loops at ff_cold: the v1 loop at code 10, fine 15 crosses over at
37.4 MHz in place of 31.4 MHz, and its margin fell from 52.5 to 48.4 degrees
(``cmfb`` bench, ``signoff sim``). HD3 at ff_cold, fine 0 moved from -41.7 dBc to
-41.9 dBc.


Bench time at ss_cold
---------------------

The first clean-clone run with the clamp on ``vcm`` stopped the ``ac`` and ``cmfb``
benches at ss_cold after the tool's 30 minutes, with 31 of the ``ac`` deck's 38
sweeps done and the ``cmfb`` deck at its last code. At ss_cold the operating points of
codes 0 to 8 fail gmin and source stepping and fall back to the 200 us transient
(see "Operating point without the plate resistors"), and each takes one to two
minutes. The same ``ac`` deck on the design without the clamp, run beside it,
kept the same pace (8 sweeps in 17 minutes each), so the time is the fallback's.
A fallback transient with a 1 us step in place of 100 ns ran about half as fast.
Both benches now have an hour a run in the sign-off configuration. The fallback
itself remains, and is still to be removed by an operating point that converges at
ss_cold.
