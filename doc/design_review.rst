.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

======================
CITOB design review
======================

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below is a failing case that they
worked by hand, with the fix that the design carries and the run that covers
it. Unless a row says otherwise, each figure in section 1 comes from
``signoff sim signoff/citob.toml BENCH --corner CORNER`` on the schematic of
the first cut, at the corners named.

1 Findings on the plan
======================

The table gives each finding with its severity, its fix, the run that covers
it and the figure that the run gave.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 27 15 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
   * - R1
     - Regular-Vt output pair needs more than 1.62 V at ss_cold, so Iq
       collapses
     - high
     - Output pair, floating pair and stack copies are LVT, stacks run in
       weak inversion, floating PMOS well on its source
     - op, every corner
     - PG - NG 329 mV, stack sinks 193 mV over VDSAT, Iq 74 uA at ss_cold;
       least margin of every listed device 43 mV (ss_cold)
   * - R2
     - Input tail leaves saturation at ss_cold
     - high
     - Pair at W/L 400 in weak inversion with its well on the common source,
       tail W/L 120
     - op, ss_cold
     - Tail VSD - VDSAT 180 mV
   * - R3
     - LVT leakage across the supply in power-down, 0.25 to 2 uA
     - high
     - Regular-Vt header, footer and floating switch, each matched by an
       always-on copy in its stack, floating gates shunted
     - pd, ff_hot
     - IDD 0.22 uA, floating branch 0.09 nA, I(OUT) 32 nA
   * - R4
     - Floating pair conducts through the PG and NG pulls during wake
     - medium
     - Stacks and floating pair are released by OUT_EN together with the
       pulls
     - wake, tt and ff_cold
     - Peak IDD 287 uA (tt) and 298 uA (ff_cold); before OUT_EN, PG stays
       within 2 mV of VDD and NG within 12 mV of VSS at every corner
   * - R5
     - THD budget took the loop gain at 10 kHz, not at the third harmonic
     - medium
     - Budget set on the loop gain at 30 kHz, 34 dB or more
     - stb and thd, ss_hot and ss_cold
     - Loop gain at 30 kHz 35.5 dB (ss_hot), 36.8 dB (ss_cold); HD2 -89.8
       and HD3 -104.4 dB (ss_hot), HD2 -77.6 and HD3 -96.3 dB (ss_cold)
   * - R6
     - Output devices sized for 150 uA, while the crest needs 200 uA
     - medium
     - Output PMOS W/L 400 and NMOS W/L 80, header and footer at a few mV
     - op, ss_cold and ss_hot
     - Sourcing device VSD - VDSAT at the crest 104 mV (ss_cold) and 47 mV
       (ss_hot), sinking device at the trough 119 and 59 mV
   * - R7
     - Phase margin budget named no corner, while GBW spreads 1.9 times
     - medium
     - Margin set at ff_cold, loop gain at ss_hot
     - stb, every corner
     - Phase margin 70.4 deg at ff_cold, 71.0 deg at ss_hot, least 69.2 deg
       at ss_cold; crossover 1.7 to 2.7 MHz
   * - R8
     - Flicker of the NMOS sinks takes the whole noise margin
     - medium
     - Sinks 120 um2 each at L 2 um
     - noise, ss_hot and ff_hot
     - 85.7 uV (sinks 71.6 uV) at ss_hot, 82.8 uV (sinks 69.8 uV) at ff_hot
   * - R9
     - Sequencer clock and leakage in power-down are not counted
     - medium
     - Kit clock gate stops CLK while PD is high
     - Not run: the leakage estimate needs the flow's power report, and the
       flow is not built yet (listed in signoff/pending)
     - None yet
   * - R10
     - OUT follows IN through Rin and Rf in power-down
     - low
     - Rf reaches INM through a switch opened by OUT_EN, Rin through an
       always-on copy
     - pd with a sine on IN, ff_hot; system, every corner
     - OUT swing 0.2 uVpp; gain -0.9996 to -0.9998
   * - R11
     - A high-impedance VCM divider adds noise with a gain of 2
     - low
     - Every bench feeds VCM through 10 kOhm or less
     - noise, every corner
     - Included in the 71 to 86 uV above

2 Cases from the second review
==============================

C1 and C2 held for the plan, whose benches left the level of IN open and
did not tie settling to the READY edge, and C3 was found later on the built
IP.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 34 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - C1
     - With IN at VCM, OUT already sits at its final value in power-down, so
       wake and start-up read the counter alone
     - medium
     - wake runs IN at VCM + 0.6 V and at VCM - 0.6 V in one transient and
       prints the worse time. startup holds IN at VCM + 0.6 V, so OUT must
       move 0.6 V from mid-supply. Both fail with no figure when OUT settles
       more than 15 mV from VCM minus the input step
     - wake, every corner, row wake_step: OUT moves at least 597.8 mV from its
       power-down level (ff_hot), and wake_us is 7.15 us
   * - C2
     - READY rises while OUT is still tens of mV off, and the row still
       passes
     - medium
     - wake and startup fail with no figure when OUT is more than 1 mV from
       its final value at the READY edge or any time after it, so wake_us is
       the READY time of a settled output
     - wake, every corner, row ready_valid: largest error at and after READY
       1.1 uV (ss_hot)
   * - C3
     - The power-on reset releases below 1.62 V, so READY can precede a
       valid OUT on a slow supply rise
     - low
     - Stated in the datasheet, with PD held high until VDD is in range
     - None, startup ramps in 10 us

3 Review of the first cut
=========================

The first cut was reviewed from its netlists, benches and the logs of a CI
run on a clean clone, and its op, thd and stb benches were run at eight
crossings outside the five corners. The table gives each case with its fix
and the run that now covers it. Crossing figures come from ``signoff sim``
on a throwaway copy of the configuration with the crossings added as
corners, on the schematic, and are listed in section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - F1
     - At fs, 1.62 V, 85 C the right PMOS cascode leaves saturation at rest
       (op.sat_mv -4.8 mV), the sourcing output PMOS keeps 16 mV over VDSAT
       at the crest, and THD is -66.1 dB (HD2 -66.2 dB)
     - medium
     - Output PMOS at L 1 um and W 400 um with its stack copy at the same L,
       header 1.5 times wider (design notes 1.5). The op bench checks the
       right cascode over the whole sweep
     - op and thd at that crossing: least margin 6.8 mV (left cascode),
       right cascode 15.2 mV at the trough (diagnostic run), crest 34.2 mV, THD -79.9 dB;
       row headroom_ff_low and thd_ff_low keep fast, hot and low supply
   * - F2
     - Slow transistors with low passives at -40 C give THD -72.6 dB, 5 dB
       under the high-passive corner
     - low
     - Feedback switches of citob_fb widened from 120 to 240 um (design
       notes 1.6)
     - thd at ss with low passives, -40 C: -81.9 dB
   * - F3
     - The pd bench printed idd_ua after READY rose in power-down, so the
       row could pass on a broken sequence
     - medium
     - pd prints no figure when READY rises or OUT moves more than 1 mVpp in
       power-down. iq, wake, startup and system already printed nothing on a
       failed condition, and the block benches test none
     - pd, every corner and crossing: OUT moves at most 3.9 uVpp
   * - F4
     - op, noise and pd read device quantities, which an extracted core
       renumbers, so their runs would be void once the core is drawn
     - high
     - Device quantities moved to the schematic configuration
       (citob_schematic.toml) with the benches op, noise_shares and
       pd_branch, and the rows headroom, headroom_ff_low, iq_out_spread,
       noise_sinks and float_leak. noise and pd in citob.toml read node
       voltages and port currents only. A capacitance-only extraction leaves
       the DC operating point and the noise sources unchanged
     - Every bench of citob.toml runs on the extracted core in CI
   * - F5
     - stb wired the blocks itself, so the wiring and wire estimates of
       citob_analog did not reach the phase-margin row
     - medium
     - citob_analog has the core's output as its own port CORE_OUT, tied to
       OUT by the level above, and stb includes citob_analog and breaks the
       loop between the two
     - stb at tt gave 70.40 degrees before and after the change

4 Crossings
===========

Each crossing below was run once with the op, thd, stb and pd benches on the
schematic of the committed circuits, after the mends of F1 and F2. The sf and
fs crossings use typical passives, which reproduce the first cut's figure of
-66.1 dB at fs, 1.62 V, 85 C. Every crossing meets every row that its
benches print, and holds headroom of 0 mV or more and THD of -72 dB or
better at 1.2 Vpp. The figures before the mends are in brackets.

.. list-table::
   :header-rows: 1
   :widths: 24 12 18 16 14 10 6

   * - Crossing
     - op.sat_mv
     - THD 1.2 Vpp, dB
     - THD 1.4 Vpp, dB
     - PM deg / GM dB
     - pd, uA
     - Status
   * - ss, 1.98 V, -40 C
     - 49.7 (49.4)
     - -93.5 (-96.5)
     - -93.0 (-95.2)
     - 66.3 / 19.1
     - 0.072
     - met
   * - ff, 1.62 V, 85 C
     - 42.3 (25.9)
     - -90.9 (-80.9)
     - -75.0 (-73.2)
     - 63.9 / 17.6
     - 0.129
     - met, kept as rows
   * - ss, low passives, -40 C
     - 43.5 (43.2)
     - -81.9 (-72.6)
     - -80.6 (-71.3)
     - 60.3 / 17.3
     - 0.064
     - mended (F2)
   * - ff, high passives, -40 C
     - 48.0 (47.6)
     - -101.1 (-92.9)
     - -100.4 (-91.9)
     - 68.3 / 19.9
     - 0.121
     - met
   * - sf, 1.62 V, -40 C
     - 44.2 (43.9)
     - -87.0 (-90.6)
     - -85.7 (-86.7)
     - 61.6 / 17.7
     - 0.063
     - met
   * - sf, 1.62 V, 85 C
     - 65.3 (53.9)
     - -91.7 (-92.1)
     - -77.3 (-76.8)
     - 64.5 / 18.2
     - 0.071
     - met
   * - fs, 1.62 V, -40 C
     - 39.5 (39.1)
     - -84.1 (-73.6)
     - -80.1 (-72.0)
     - 65.3 / 18.8
     - 0.066
     - met
   * - fs, 1.62 V, 85 C
     - 6.8 (-4.8)
     - -79.9 (-66.1)
     - -71.8 (-63.6)
     - 65.6 / 18.0
     - 0.108
     - mended (F1)

The least margin left at any crossing is the 6.8 mV of the left PMOS cascode
at fs, 1.62 V, 85 C, which its bias VCP sets and F1 did not move.

5 Mismatch
==========

The mismatch runs use signoff's fixed seeds, in the same ``make test`` run
as section 6. The offset row takes 30 samples at tt, the row thd_mismatch 10
at ss_cold, and the schematic configuration prints the output pair's
quiescent current over 30 samples at tt. The table gives the spread of each.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Figure
     - Samples
     - Result
     - Netlist
   * - Offset, input-referred
     - 30 at tt
     - sigma 2.30 mV
     - extracted core
   * - THD at 1.2 Vpp (row thd_mismatch)
     - 10 at ss_cold
     - -84.6 to -83.2 dB
     - extracted core
   * - Output pair quiescent current (row iq_out_spread)
     - 30 at tt
     - mean 107.9 uA, 96.4 to 119.9 uA, sigma over mean 0.054
     - schematic

6 Extracted core
================

citob_core is drawn by layout/citob_core.tcl and passes both DRC decks and
LVS (42 devices, 13 ports) in 277 um by 46 um (12,857 um2). Every bench of
citob.toml simulates its capacitance-only extraction. The table compares the
two rows that the specification judges on the extracted core with the
schematic of the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - THD, schematic
     - THD, extracted
     - PM, schematic
     - PM, extracted
   * - tt
     - -96.8 dB
     - -96.2 dB
     - 65.1 deg
     - 64.6 deg
   * - ss_cold
     - -84.2 dB
     - -83.9 dB
     - 64.6 deg
     - 63.9 deg
   * - ss_hot
     - -89.9 dB
     - -90.5 dB
     - 66.3 deg
     - 65.7 deg
   * - ff_cold
     - -100.5 dB
     - -98.7 dB
     - 64.5 deg
     - 64.1 deg
   * - ff_hot
     - -99.6 dB
     - -98.1 dB
     - 62.5 deg
     - 60.7 deg

The schematic figures come from the crossing run of section 4, and the
extracted ones from one ``make test`` run on a clean clone of the committed
circuits. Extraction costs up to 1.8 degrees of phase margin (ff_hot) and
1.8 dB of THD (ff_cold).

7 Model, logic and planted faults
=================================

The real-number model covers both modes. It is fitted at each corner by
``model/fit.tcl`` from its own transistor runs on the extracted core. For
the inverting mode these are the slow-ramp transfer, the loop gain at rest
and at 33 output levels, a 1.2 V step and the bias start. For the follower
they are the transfer over the whole input range (each pair's offset and
the step between them, in 5 mV bins), the loop gain at rest and at 49
input levels (the transconductance across the handover), a 1.2 V step
and a UNITY change each way. The 1.2 Vpp sine of each mode is run only
for the comparison, and no harmonic of it enters the fit. The table gives
the model's agreement at each corner in the model fit of ``make spectrum``
on commit e0ef71b, whose inverting figures equal those of the CI runs to
0.03 dB.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 12 14 14 12 8

   * - Corner
     - Inverting, model
     - Inverting, transistors
     - Difference
     - Follower, model
     - Follower, transistors
     - Difference
     - Limit
   * - tt
     - -97.35 dB
     - -95.85 dB
     - 1.50 dB
     - -76.84 dB
     - -76.49 dB
     - 0.35 dB
     - 6 dB
   * - ss_cold
     - -84.27 dB
     - -83.59 dB
     - 0.68 dB
     - -81.46 dB
     - -79.67 dB
     - 1.79 dB
     - 6 dB
   * - ss_hot
     - -89.93 dB
     - -90.12 dB
     - 0.19 dB
     - -73.15 dB
     - -72.38 dB
     - 0.77 dB
     - 6 dB
   * - ff_cold
     - -100.14 dB
     - -98.57 dB
     - 1.57 dB
     - -78.87 dB
     - -79.30 dB
     - 0.43 dB
     - 6 dB
   * - ff_hot
     - -97.97 dB
     - -96.44 dB
     - 1.52 dB
     - -74.02 dB
     - -73.04 dB
     - 0.97 dB
     - 6 dB

At 1.4 Vpp, which no fit uses, ``make sweep`` on the same commit gives the
model within 1.6 dB of the transistors' thd bench in the inverting mode
and within 1.9 dB in the follower mode at every corner (follower, ss_cold:
-82.14 dB against -80.22 dB). After a UNITY change the model's OUT is within
1 mV of its new level 0.49 to 0.78 us after the analog edge going to the
follower and 0.34 to 0.44 us going back, against 0.51 to 0.83 us and 0.33
to 0.60 us for the transistors' fit decks. The sequencer and its checks
gave these results.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Run
   * - Self-checking bench around the model, both modes
     - 20,666 checks, 0 failures
     - seq bench (row seq_bench), signoff sim on commit 43df524
   * - Reset test in Icarus, UNITY high under reset
     - 6,000 output samples, 0 unknown, 0 high
     - seq bench (rows seq_reset, seq_reset_low), the same run
   * - Stock flow, sky130hd, slow and fast corners, 5% derate
     - setup slack 77.87 ns, hold slack 0.145 ns, 0 violations
     - flow bench (rows flow_setup, flow_hold, flow_violations), clean-clone
       CI run of commit fabe8ac
   * - Leakage with PD high, ff 100 C 1.95 V Liberty
     - 0.5486 uA
     - flow bench (row pd_logic_leakage, reported), the same CI run

The self-checking bench drives the model and a bare sequencer with the
same clock, resets and UNITY, and checks every output on every edge. It
covers UNITY as the table below lists. The model's READY is held to the
count of each change, and whenever READY is high the model's OUT must sit
within 5 mV of the level of the mode that unity_sync names (IN - VCM is
0.3 V, so the two modes' levels are 0.6 V apart). In a copy of the bench
with the model's UNITY tied low, that check failed 487 times.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - UNITY case
     - Edges of the wake at which UNITY changes
   * - Change in power-down
     - halfway through each reset hold between wakes, so wakes start in
       both modes
   * - Change in the synchroniser
     - edge 1
   * - Change while the bias starts
     - edge 10
   * - Change while the amplifier starts, before OUT_EN, then after OUT_EN
       and before READY
     - edge 30, with a second change at 60
   * - Change on the last edge that leaves the count running, and the first
       that restarts it
     - edges 40 and 41
   * - Change while awake, both ways
     - edges 90 and 130, 90 alone with PD after it
   * - Second change while READY is low, and two on adjacent edges
     - edges 90 and 105, 100 and 101 (POR_N after)

Each planted fault is a patch that the sign-off applies to a copy. The
table gives each with the row that caught it in the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Fault
     - Slip
     - Caught
   * - miller_cap_on_wrong_resistor (layout)
     - a Miller capacitor wired to the other nulling resistor
     - lvs of citob_core
   * - vcn_diode_at_cascode_size (circuit)
     - the VCN diode drawn at the cascodes' size
     - row headroom of citob_schematic
   * - vbp_feed_half_width (circuit, model figure)
     - the NMOS that feeds the VBP diode at half width, halving every PMOS
       bias current
     - row model_slew, 1.44 to 2.02 V/us, four corners under 2 V/us
   * - ready_decoded_from_out_count (logic)
     - READY decoded from OUT_COUNT, so it rises with OUT_EN
     - row seq_bench, 326 failures
   * - sink_steering_gate_on_vss (circuit, follower)
     - the switch's copy that steers the sinks' bias has its gate on VSS,
       so the folded branches gain half the tail above the handover
     - row follow_iq of citob_schematic, 0.375 to 0.440 at every corner
       (follow_op on the schematic of commit 6f8b6d8, section 11). It
       replaces nmos_pair_summed_at_load, the slip of the mirrored stage

The CI run of commit 77032f9 caught all five again. The halved PMOS bias
gave model_slew of 1.04 to 1.47 V/us at all five corners, with the slope now
taken between 20% and 80% of each edge. The CI run of commit ba048e4, whose
fit still took the steepest point of OUT, missed the fault, because the
input edge's coupling set that point at 4.2 to 4.7 V/us (design notes
6.10).
The summed NMOS pair gave follow_iq of 0.35 to 0.91 at all five corners,
the VCN diode fault a headroom of -61.5 to -37.5 mV, the logic fault 1478
failed checks of seq_bench, and the layout fault an LVS mismatch.

8 Follower mode
===============

The plan for the unity-gain follower was reviewed against the built circuit
before it was designed, and the drawn core, the model and the logic were
reviewed once more. The table gives the findings that bear on this step,
each with its failing case, the fix that the design carries and the run
that covers it. Figures marked make test were read from the run folders of
the clean-clone CI run of commit 2a0cd34 (extracted core). The others come
from ``signoff sim`` on the schematic at the corners given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Run and figure
   * - P1
     - Each 1.2 Vpp cycle crosses the handover between the pairs, where the
       offset steps from one pair's to the other's. A step s adds about
       0.27 s / A of THD, and with pairs of the inverting pair's area the
       step's sigma would be about 2.4 mV
     - The step is budgeted at a sigma of 0.7 mV, the branch currents are
       held constant across the handover (P2), and the follower's THD is
       judged under mismatch at ss_cold
     - make test, row follow_step: 1.28 mV over 30 samples at tt, open
       after three recorded attempts (design notes 6.7). Row
       follow_thd_mismatch: worst -60.6 dB of 10 samples at ss_cold
   * - P2
     - An NMOS pair summed at PL and PR takes its tail from the PMOS loads,
       and the output pair's Iq then follows the input level
     - The NMOS pair's drains reach FL and FR through two wide-swing
       cascoded 1:1 PMOS mirrors. The summed wiring is kept as the planted
       fault nmos_pair_summed_at_load
     - make test, row follow_iq: 0.075 on the schematic (follow_op, before the CI run) at worst. The planted fault gives
       0.35 at tt, 0.91 at ss_cold and 0.44 at ff_hot (follow_op)
   * - P3
     - A follower stage sharing the inverting mode's bias would leave the
       inverting mode inside the handover at 1.62 V
     - With UNITY low the follower's tails and mirrors are off, VSW sits at
       VDD and the idle pair's well is at VDD, so the inverting mode runs
       on the signed-off PMOS stage alone
     - make test: every locked row and every earlier project row is met,
       and psrr_1k is 74.5 dB or more at every corner
   * - P4
     - A gate or an off switch on INM costs 6 to 9 deg of phase margin per
       pF
     - Nothing new is on INM. The follower's gates are on IN and on the pad
       node OUT, beyond the loop break of stb
     - make test, row pm: the inverting mode's margin at every corner is in
       the G4 table below
   * - P5
     - Feedback switches gated from UNITY alone would pass IN to OUT in
       power-down with UNITY low
     - The feedback switches keep their gating by OUT_EN, and pd runs with
       UNITY low and high
     - make test, row pd_out_move: OUT moves 0.066 mVpp at worst, and
       ipd_follower is 0.305 uA at ff_hot
   * - G1
     - At ff_hot INM carried -61 dB of the VDD ripple at 1 kHz against
       -78 dB at tt, and psrr_1k was 56.4 dB there
     - The ripple was traced node by node with AC on VDD alone. At ff_hot
       the left floating PMOS XMFPL took the whole left branch and cut
       XMFNL off, so L2 was left undriven (+4.2 dB of ripple), and the
       ripple reached FL through the cascode's drain conductance (FL - FR
       at -39 dB). VCN's -34 dB is common to FL and FR and cancels. XMFPL
       is now 2/5 of its twin XMFP, so XMFNL keeps its share at every
       corner
     - psrr at five corners, inverting, schematic: 75.0, 76.9, 73.8, 74.9
       and 56.4 dB before, 77.4, 77.0, 75.2, 79.5 and 76.2 dB after (tt,
       ss_cold, ss_hot, ff_cold, ff_hot). make test, row psrr_1k, now bounded
       at 70 dB: 74.5 dB at worst, and the follower's psrr_1k_follower
       71.1 dB at worst
   * - G4
     - The inverting mode's phase margin on the extracted core was 60.7 deg
       at ff_hot, against an aim of 65 deg in both modes
     - The nulling resistors were lengthened from L 3 um to L 6 um (about
       0.97 to 1.66 kOhm), which moves the zero below the crossover
     - make test, rows pm and follow_pm, in the table below

The table gives the inverting mode's phase margin with 50 pF on the
extracted core before this step (the run of section 6) and after it (make
test), and the follower's at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Inverting, before
     - Inverting, after
     - Follower, worst of nine inputs
   * - tt
     - 64.6 deg
     - 65.5 deg
     - 66.4 deg
   * - ss_cold
     - 63.9 deg
     - 64.9 deg
     - 66.1 deg
   * - ss_hot
     - 65.7 deg
     - 66.7 deg
     - 69.0 deg
   * - ff_cold
     - 64.1 deg
     - 65.0 deg
     - 65.0 deg
   * - ff_hot
     - 60.7 deg
     - 65.4 deg
     - 62.7 deg

Every row of the inverting mode before this step (the make test run of
commit 4cbe8fc, section 6) and after it (the CI run of commit 77032f9),
each the worst over its corners, with the corner where it fell. The model
slew fit took the steepest point of OUT before and takes the slope between
20% and 80% of the edge after (design notes 6.10).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Before
     - After
   * - THD, 1.2 Vpp
     - -60 dB max
     - -83.9 dB (ss_cold)
     - -83.59 dB (ss_cold)
   * - Output noise
     - 150 uV max
     - 86.1 uV (ss_hot)
     - 85.91 uV (ss_hot)
   * - Phase margin, 50 pF
     - 55 deg min
     - 60.7 deg (ff_hot)
     - 64.86 deg (ss_cold)
   * - Gain margin, 50 pF
     - 10 dB min
     - 17.4 dB (ff_cold)
     - 17.89 dB (ff_hot)
   * - Offset sigma, 30 samples
     - 4 mV max
     - 2.30 mV (tt)
     - 1.389 mV (tt)
   * - Quiescent supply current
     - 400 uA max
     - 201 uA (tt)
     - 201.5 uA (tt)
   * - Power-down supply current
     - 1 uA max
     - 0.23 uA (ff_hot)
     - 0.305 uA (ff_hot)
   * - Wake-up
     - 10 us max
     - 7.15 us (ss_cold)
     - 7.152 us (ss_cold)
   * - Start-up
     - 10 us max
     - 7.15 us (ss_cold)
     - 7.152 us (ss_cold, PD high)
   * - Signed gain
     - -1.01 to -0.99
     - -0.9998 (ff_hot)
     - -0.9998 (ff_hot)
   * - Model THD against the transistors
     - 6 dB max
     - 1.72 dB (ff_cold)
     - 1.601 dB (ff_cold)
   * - THD at 1.2 Vpp, typical
     - -72 dB max
     - -96.2 dB (tt)
     - -95.86 dB (tt)
   * - THD at 1.4 Vpp
     - -60 dB max
     - -75.8 dB (ss_hot)
     - -75.43 dB (ss_hot)
   * - THD under mismatch, 10 samples
     - -60 dB max
     - -83.2 dB (ss_cold)
     - -82.37 dB (ss_cold, sample 8)
   * - THD at 1.62 V
     - -60 dB max
     - -90.8 dB (ff_hot)
     - -88.94 dB (ff_hot)
   * - OUT error at and after READY
     - 1 mV max
     - 0.002 mV (ss_hot)
     - 0.001201 mV (ss_cold)
   * - OUT move during wake
     - 550 mV min
     - 597.2 mV (ff_hot)
     - 597.4 mV (ff_hot)
   * - Model slew fit
     - 2 V/us min
     - 2.66 V/us (ss_cold), steepest point
     - 2.511 V/us (ss_cold)
   * - Supply rejection at 1 kHz
     - 70 dB min after, no bound before
     - 55.3 dB (ff_hot)
     - 74.46 dB (ss_hot)
   * - Headroom
     - 0 mV min
     - 43.5 mV (ss_cold)
     - 43.49 mV (ss_cold)
   * - Headroom at 1.62 V
     - 0 mV min
     - 42.3 mV (ff_hot)
     - 42.13 mV (ff_hot)
   * - Output pair Iq under mismatch
     - 0.15 max
     - 0.054 (tt)
     - 0.07371 (tt)
   * - Noise of the folding sinks
     - 95 uV max
     - 71.9 uV (ss_hot)
     - 71.8 uV (ss_hot)
   * - Floating branch current in power-down
     - 10 nA max
     - 0.09 nA (ff_hot)
     - 0.09477 nA (ff_hot)

9 Review of the follower mode
=============================

The findings below come from reading the built follower's netlists,
benches and pending list for faults at the limits and in mode changes.
The table gives each finding with its failing case, the fix and
the run that covers it. Figures before the fix come from the clean-clone
CI run of commit c3fc467 or, where that run had no such case (the
follower's THD under mismatch at ss_hot and ff_hot), from ``signoff sim``
of thd on the extracted core of commit 95c7c83. Figures after come from
the clean-clone CI run of commit 333daaa (extracted core, and the
schematic where a row reads device quantities), and those of the step's
attempts from ``signoff sim --schematic`` as their records say.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Run and figure
   * - H1
     - Sign-off took about 100 minutes of wall time on 8 cores (6,044 s
       and 6,510 s in two runs), and CI stops a run at 120 minutes
     - Capped transient steps, KLU, device bypass in the system bench, and
       the extracted core's fingers merged into one instance a device
       (design notes 7)
     - Clean-clone CI run of commit 8482416: ``make test`` in 680 s, every
       row, corner and sample kept. The README's section 2 gives the cost
       of each bench
   * - H2
     - The follower's THD at 10 kHz was -68.2 dB at ff_hot and grew 6 dB an
       octave: the loop's error, modulated by an input-stage gm that moved
       by up to 12.8 % over the input range. The handover sat 0.17 V below
       mid-supply at ss_cold and 0.23 V above it at ff_hot
     - The current switch's gate on VCM and the PMOS pair at W/L 160
       (design notes 6.11). follow_thd bounded at -70 dB, THD printed at
       20 kHz, the handover's place printed, and the gm spread printed
       against its aim of 0.05
     - follow_thd: -68.21 dB (ff_hot) before, -72.38 dB (ss_hot) after, and
       -73.04 dB at ff_hot. follow_thd_20k: -66.25 dB at worst (ss_hot).
       follow_gm_spread: 0.128 (ff_hot) before, 0.104 (ss_cold) after, the
       aim of 0.05 not met (design notes 6.11). follow_handover: 6 to 24 mV
       above mid-supply
   * - H2
     - The offset step at the handover had a sigma of 1.22 mV against
       0.7 mV, and follow_thd_mismatch was judged at ss_cold alone, with a
       reason copied from the inverting mode
     - follow_thd_mismatch judged at ss_cold, at ss_hot where the nominal
       THD is now worst, and at ff_hot where it was worst before, with the
       step as its reason. Three more attempts on the step (design notes
       6.7), listed in follow_step's out_of_reach key
     - follow_step: 1.221 mV before, 1.143 mV after (30 samples at tt),
       open; 0.786 mV on the schematic at best among the attempts, against
       0.994 mV for the kept circuit. Worst of 10 samples
       before: -60.95 dB (ss_cold, sample 8), -62.42 dB (ss_hot, sample 8),
       -61.08 dB (ff_hot, sample 8); after: -62.74 dB (ss_cold, sample 4),
       -62.66 dB (ss_hot, sample 4), -65.01 dB (ff_hot, sample 10)
   * - H3
     - mode_change moved OUT by 0.6 V, while the two modes' levels differ
       by up to 1.2 V
     - mode_change runs with IN at VCM + 0.3 V and VCM + 0.6 V, both
       directions, at every corner; the counts are unchanged
     - mode_ready_time: 3.192 us at worst, mode_ready_error 0.075 mV at
       worst (ss_hot, 1.2 V move); OUT is within 1 mV of its new level
       1.355 us after the change at worst (ss_cold, 1.2 V move)
   * - H4
     - Power-down with UNITY high ran the state of UNITY low, since the pd
       bench started in power-down
     - pd wakes the IP in its mode and raises PD after READY. pd_branch
       prints the follower stage's share of the power-down current
     - ipd_follower: 0.315 uA, ipd 0.318 uA (ff_hot), averaged over 100 us
       (design notes 6.12). pd_out_move_follower 0.056 mV. The follower's
       share is 58.6 nA at ff_hot, above the 50 nA of the plan: the LVT
       mirror outputs leak through their cascodes (design notes 6.12)
   * - H5
     - The core is one strip of two rows, 846.6 um by 48.2 um before and
       884.0 um by 48.8 um (43,141 um2) with the larger PMOS pair
       and switch and a lane of its own for VCM
     - Open: the compact floorplan is the next step
     - citob_core in the CI run of commit 333daaa: DRC clean in both
       decks, LVS matched (79 devices, 17 ports), the layout fault caught

10 Review of the follower's margin and the sign-off time
========================================================

The findings below come from reading the changes since commit 847d79f
for faults at the limits and in mode changes, with runs on the
extracted core. Each finding needed its own run. Figures before the fix
come from the clean-clone CI run of commit aed64da or from ngspice runs
of that commit's run folders, and figures after from the clean-clone CI
run of commit fabe8ac, unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Run and figure
   * - J1
     - follow_thd_mismatch was judged on 10 samples, while the step's own
       30 samples hold one of -2.76 mV (sample 13, 2.4 sigma)
     - The row runs the 30 samples of follow_step at ss_cold, ss_hot and
       ff_hot. The step itself is the input stage's redesign, still open
       (pending row follow_step)
     - thd with UNITY high, 30 samples: worst
       -60.42 dB (ss_cold), -60.58 dB (ss_hot) and -60.16 dB (ff_hot),
       each from sample 13, every sample met. Above the aim of -63 dB lie
       three samples at ss_cold and at ss_hot (13, 4 and 30) and one at
       ff_hot (13)
   * - J2
     - The follower's supply current was judged with IN at VCM only,
       while above the handover the NMOS pair's current flows three times
     - iq wakes the IP in the inverting mode, reads its current, then
       moves IN and the load to VCM + in_offset and changes UNITY, and
       reads the follower's. iq_follower runs at VCM - 0.3 V, VCM and
       VCM + 0.3 V, and iq_follower_added prints the added current
       against the 40 uA budget
     - iq at tt: 202.7, 227.1 and 261.0 uA (limit
       400 uA); added 1.05, 25.5 and 59.4 uA. The 40 uA budget is not met
       above the handover (pending row follow_added_current)
   * - J3
     - The follower's benches had not run at the skewed crossings. At sf,
       1.62 V, -40 C the NMOS pair leaves saturation in the top 0.12 V of
       the input, and at fs, 1.62 V, 85 C the PMOS pair in the bottom
       0.06 V
     - ``make crossings`` runs follow_op, follow_loop and thd with UNITY
       high at sf and fs, 1.62 V, -40 C and 85 C, and records them. follow_op
       prints the range over which the gm holds within 15 % of its mean.
       Six bias and mirror changes were tried and none mends it without
       losing the mirrors' headroom at the hot corners (design notes
       6.14), so both cases are listed
     - doc/records/crossings.txt: follow_gm_spread 0.506 (sf_cold) and
       0.168 (fs_hot) against 0.15, pending rows follow_crossing_sf_cold
       and follow_crossing_fs_hot; the gm holds from 0 to 1.52 V and
       from 0.008 V to VDD. Every other follower row is met at the four
       crossings: follow_thd -72.2 dB at worst (fs_hot), follow_pm
       61.6 deg at worst (sf_cold)
   * - J4
     - The power-down row counted the analog blocks and the clock gate
       but not the sequencer, whose Liberty leakage the datasheet added by
       hand. The running clock toggled the clock gate's latch and cost
       0.195 uA of the 0.318 uA
     - The pd bench simulates the sequencer as kit cells, mapped by Yosys
       and written as SPICE by OpenROAD (make rtl). CLK meets an AND gate
       held by PD before the clock gate. clock_share prints the clock's
       share, so both power-down benches stop the clock 1 us after PD,
       and pd_out keeps the output's isolation at every corner with the
       sequencer in d_cosim (design notes 6.12 and 6.13)
     - pd at ff_hot: ipd 0.1300 uA, ipd_follower
       0.1269 uA with the sequencer counted, within 1 % over a second
       period and with a 5 ns step. clock_share: 0.81 nA, against 102 nA
       with the AND gate bypassed. The deck of
       commit aed64da run to 430 us reads 0.318, 0.316, 0.315 and
       0.315 uA in its 100 us windows, so the 0.40 to 0.45 uA of design
       notes 6.12 is corrected there

11 Review of the follower's step by design
==========================================

The input stage was changed so that the mirrors that folded the NMOS
pair's currents into FL and FR no longer carry the step (design notes
6.18). The step's variance by device comes from ``make budget`` on the
core of commit 3527242 (before) and of commit 6f8b6d8 (after). Figures
before are from the clean-clone CI run of commit 3527242, and figures
after from ``signoff sim`` of follow_offset, follow_loop, thd and iq on
the extracted core of commit 6f8b6d8, unless the table names another run.

The table gives each device's share of the step's sigma.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Devices (each)
     - Before, mV
     - After, mV
   * - PMOS mirrors into FL and FR
     - 0.50
     - removed
   * - Follower PMOS pair
     - 0.31
     - 0.22
   * - Follower NMOS pair
     - 0.21
     - 0.13
   * - Mirror cascodes
     - 0.07 to 0.09
     - removed
   * - PMOS loads
     - 0.02
     - 0.16
   * - Folding sinks
     - 0.00
     - 0.10
   * - PMOS load cascodes, load source resistors
     - 0.00, none
     - 0.04, 0.03
   * - Sum of squares, root
     - 1.149
     - 0.457

The figures that moved are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Before
     - After
   * - follow_step, sigma of 30 samples at tt
     - 0.7 mV
     - 1.143 mV
     - 0.500 mV
   * - follow_thd_mismatch, worst of 90 samples
     - -60 dB
     - -60.16 dB (ff_hot)
     - -66.15 dB (ss_hot)
   * - follow_thd, nominal, worst corner
     - -70 dB
     - -72.38 dB (ss_hot)
     - -71.05 dB (ff_hot)
   * - follow_pm, worst corner
     - 55 deg
     - 61.76 deg
     - 57.58 deg (ff_hot)
   * - iq_follower_added, worst input level at tt
     - 40 uA
     - 59.37 uA
     - 29.75 uA
   * - iq_follower, worst input level at tt
     - 400 uA
     - 261.0 uA
     - 234.3 uA
   * - iq, inverting mode at tt
     - 400 uA
     - 201.6 uA
     - 204.6 uA
   * - follow_offset_sigma at tt
     - none
     - 1.448 mV
     - 0.630 mV
   * - follow_gm_spread at sf, -40 C (make crossings)
     - 0.15
     - 0.506
     - 0.056
   * - follow_gm_spread at fs, 85 C (make crossings)
     - 0.15
     - 0.168
     - 0.193, listed
   * - follow_thd at fs, 85 C (make crossings)
     - -70 dB
     - -72.2 dB
     - -69.68 dB, listed

The stage pays for the removed mirrors in three places. The loads and
sinks now carry the step's rest, the follower's phase margin at the
handover is 4 deg lower because the degenerated load mirror is slower,
and the nominal follower THD is 1.3 dB closer to its limit. The planted
fault of the follower stage is now sink_steering_gate_on_vss, which
turns the steering copy off, and follow_iq catches it at every corner
(0.375 to 0.440 against 0.15, follow_op on the schematic of commit
6f8b6d8 with the patch applied).
