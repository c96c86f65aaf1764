.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

======================
CITOB design review
======================

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below is a failing case that they
worked by hand, with the fix that the design carries and the run that covers
it. Unless a row says otherwise, each figure comes from ``signoff sim
signoff/citob.toml BENCH --corner CORNER`` on the schematic of the committed
circuits, at the corners named.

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

Both cases held for the plan, whose benches left the level of IN open and
did not tie settling to the READY edge.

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
