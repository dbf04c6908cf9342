Design notes
============

Each note records a failure met while designing Neefil, its cause and the fix or
the attempts so far. Figures name the run that gave them. "Schematic" means the
xschem netlists simulated by ``signoff sim`` or ``signoff run`` with estimated
wire loads, and no figure here comes from a drawn layout.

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
half-unit feed, and the limiter is 0.4 unit. The same bench gave 1.01 mW.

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
(``ac`` bench, schematic, tt). Each plate resistor is now two segments of equal
length, and an NMOS switch driven by ``fine3`` shorts the second one from fine 8
up. The first segment was shortened from 4.5 um to 3.6 um (C1) and from 2.1 um
to 1.7 um (C2) to take up the switch resistance. The same bench gave an overlap
of 10.2 %, a peak of 0.03 dB and step errors of 3.2 % and 3.9 % at fine 0 and 15.

Passband gain at code 0
-----------------------

At code 0, fine 15 the output devices run at about 0.3 uA in weak inversion with
their drains at ``vcm`` and their gates near 0.16 V. The operating point of one
OTA gave g_ds/I_D of about 0.94 per volt for the NMOS output device (DIBL), so the
OTA's DC gain falls to about 23 dB and the filter's gain at fc/10 was -0.67 dB
against the 0.5 dB limit (``ac`` bench, schematic, tt). The DC gain of the biquad
is gm1/gm4 less the output node's loss. The input OTA now has three more tail
fingers (35 against 32), so gm1 is about 6 % higher than gm4. The same bench gave
-0.27 dB at code 0 and +0.17 dB at code 10, and the power rose from 1.01 mW to
1.03 mW.

Fine span
---------

The fine span of one OTA is 1.97 at tt and 1.85 at ff_cold (``ota`` bench,
schematic), against 2.0. The tail current spans 3.38:1 and the pair's gm 2.07:1
at tt, but the ratio of OTA gm to pair gm falls from 1.19 at fine 0 to 1.13 at
fine 15 (1.32 to 1.21 at ff_cold). Two causes were found. The standing sink sits
on the signal-carrying gate line, so it adds 0.4 to the sink path's ratio, and
the output devices' drains sit at ``vcm`` while the diode's drain rises with the
current, so the output ratio falls at high current. Attempts so far:

1. Splitting the limiter and fixing ``vcm`` raised the span from 1.85 to 1.96
   (earlier notes).
2. A wider pair (20 um and 24 um against 16 um) gave 2.008 and 2.038 at tt, but
   pulled I_T/gm at fine 0 to 130 mV and 122 mV. HD3 at ff_cold, fine 0 was
   -40.6 dBc with the 16 um pair, so the wider pair was not kept.
3. Narrower PMOS mirrors (half and a third of the width) lowered the span to
   1.960 and 1.943.

The row stays open. A standing sink split over both gate lines, as the limiter
is, would remove the first cause but lowers gm by about 17 %.

Integrated noise
----------------

The integrated output noise at the top code is 221 uV against 150 uV (``noise``
bench, schematic, tt). The ``.noise`` contributions of each device, integrated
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
