.. ----------------------------------------------------------------------------
.. datasheet.rst  CITOB class-AB pad driver datasheet
.. ----------------------------------------------------------------------------

=====================================
CITOB class-AB analog pad driver
=====================================

1 Description
=============

CITOB drives an on-chip analog signal off a SKY130 die. With UNITY low it is
an inverting amplifier of gain -1 that takes a signal about mid-supply and
drives 1.2 Vpp into 10 kOhm in parallel with 20 pF with THD of -83.7 dB or
better at every corner. A floating complementary pair in the folded cascode
sets both output gate drives and holds the output stage's quiescent current
in a translinear loop. With UNITY high the same pins make a unity-gain
follower of IN, whose complementary input stage works from rail to rail, with
THD of -71.0 dB or better at 1.2 Vpp. In power-down the output is at high
impedance and the supply current stays below 1 uA. A wake-up sequencer
releases the bias, the amplifier and the output in turn on fixed clock counts
and raises READY once the output is valid, and drops READY while a change of
UNITY settles.

.. code-block:: text

                 20k Rin             20k Rf
   IN  --+-----/\/\/-----+-------/\/\/---------+
         |               |                     |
         |               |  INM  citob_core    |
         |               +--|-\  PMOS LVT   -->|
         |      VCM --------|+/  pair          |
         |                       (UNITY low)   +------ OUT (10k || 20 pF)
         +------------------|+\  follower   -->|
                    OUT ----|-/  PMOS and NMOS
                                 LVT pairs (UNITY high)
                  both into one NMOS folded cascode, class-AB pair,
                  CS output, Miller Cc + Rz

   IREF  ---> citob_bias  (VBP VCP VCN VBN)
                 ^ BIAS_EN      ^ AMP_EN    ^ OUT_EN
                 |              |           |
   CLK   ---> citob_seq (SystemVerilog) -----------------> READY
   PD    --->    ^ POR_N
   UNITY --->    |          (UNITY synchronised to CLK)
   VDD   ---> citob_por

2 Pins
======

The top cell citob has the pins below. Logic levels are in the VDD domain.

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - IN
     - input
     - signal about VCM, into the 20 kOhm input resistor
   * - OUT
     - output
     - pad output, high impedance in power-down
   * - VCM
     - input
     - half-supply reference, drives MOS gates only
   * - IREF
     - input
     - 10 uA reference current, sunk into an NMOS diode
   * - CLK
     - input
     - 10 MHz clock for the sequencer, stopped at its first gate in power-down
   * - PD
     - input
     - power-down, active high, asynchronous
   * - UNITY
     - input
     - low for the inverting amplifier, high for the unity-gain follower of
       IN, synchronised to CLK
   * - READY
     - output
     - high once OUT is valid, with VDD in range, after a wake-up or a change
       of UNITY

3 Operating conditions
======================

Every figure of this datasheet holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VCM
     -
     - VDD/2
     -
     - V
   * - VCM source impedance
     -
     -
     - 10
     - kOhm
   * - IREF
     -
     - 10
     -
     - uA
   * - CLK frequency
     -
     - 10
     -
     - MHz
   * - Load resistance to VDD/2
     - 10
     -
     -
     - kOhm
   * - Load capacitance, stable
     -
     - 20
     - 50
     - pF
   * - IN level, inverting mode, THD of -60 dB at every corner
     - VCM - 0.76
     -
     - VCM + 0.76
     - V
   * - IN level, follower mode
     - 0
     -
     - VDD
     - V
   * - UNITY, time between changes while awake, READY back between them
     - 3.2
     -
     -
     - us

UNITY is a static mode select. It may change at any time, awake or in
power-down, and READY is low while the change settles (section 6).

4 Electrical characteristics
============================

The figures come from the clean-clone CI run of commit 13ff90c (section 9),
which gives each row's worst value over the corners that the row names,
from the five corners of the specification: tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, -40 C and 85 C, slow devices, high resistance and
capacitance), and ff_cold and ff_hot (1.98 V, fast devices, low resistance
and capacitance). Each worst value stands in the Min or Max column, on the
side where the figure grows worse, and a column for which the run gives
no figure is left empty. A row judged at tt alone gives its figure as
typical. Unless a row says otherwise, the load is 10 kOhm to VDD/2 in
parallel with 20 pF, IN comes through 100 Ohm, and the figure comes from
the named bench of ``signoff/citob.toml`` on the extracted core with the
other blocks as schematics.

4.1 Inverting mode
------------------

The table gives the figures with UNITY low.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, netlist
   * - THD, 10 kHz, 1.2 Vpp
     -
     - -94.50
     - -83.71
     - dB
     - -60 max
     - thd, extracted
   * - THD, 10 kHz, 1.4 Vpp
     -
     -
     - -76.29
     - dB
     - -60 max (stretch)
     - thd, extracted
   * - Signed gain, woken by the sequencer, 50 Ohm source
     -
     - -0.9998
     - -0.9998
     -
     - -1.01 to -0.99
     - system, extracted
   * - Output noise, 100 Hz to 1 MHz
     -
     -
     - 67.69
     - uVrms
     - 150 max
     - noise, extracted
   * - Input offset, sigma, untrimmed (30 samples)
     -
     - 1.514
     -
     - mV
     - 4 max
     - offset, extracted
   * - Phase margin, 50 pF
     - 59.88
     -
     -
     - deg
     - 55 min
     - stb, extracted
   * - Gain margin, 50 pF
     - 14.26
     -
     -
     - dB
     - 10 min
     - stb, extracted
   * - Slew rate, rising, 20% to 80% of a 1.2 V step, model fit
     - 2.555
     -
     -
     - V/us
     - 2 min
     - model fit, extracted
   * - PSRR, VDD to OUT, 1 kHz
     - 73.64
     -
     -
     - dB
     - 70 min
     - psrr, extracted
   * - Supply current, bias included
     -
     - 204.6
     -
     - uA
     - 400 max
     - iq, extracted
   * - Supply current in power-down, whole IP, ff_hot
     -
     -
     - 0.05159
     - uA
     - 1 max
     - pd, extracted, sequencer as kit cells
   * - Share of the running clock in power-down, ff_hot
     -
     -
     - 0.8129
     - nA
     -
     - clock_share, kit cells
   * - Sequencer leakage in power-down, cross-check
     -
     -
     - 0.5486
     - uA
     -
     - flow, Liberty at 100 C
   * - Wake-up, PD released to READY with OUT settled
     -
     -
     - 7.152
     - us
     - 10 max
     - wake, extracted
   * - Start-up from zero supply, VDD ramped from 0 V in 10 us, READY timed
       from the ramp's end (PD low) or from PD's release (PD high)
     -
     -
     - 7.152
     - us
     - 10 max
     - startup, extracted
   * - Model THD against the transistors, 1.2 Vpp
     -
     -
     - 1.831
     - dB
     - 6 max
     - model, model and extracted

The power-down current is that of the whole IP, with the sequencer
simulated as the kit cells that Yosys maps it onto, averaged over a
period of a 1.2 Vpp, 10 kHz sine on IN. The clock stops at its first gate
in power-down, and the current that it adds while it runs is given beside.
The routed sequencer's Liberty power report on the kit's ff 100 C 1.95 V
library gives the sequencer alone ten times the whole IP's simulated
current, so it is kept only as a cross-check (design notes 6.13).
PSRR at 1 kHz is bounded at 70 dB at every corner since the floating
pair's left-branch copy was narrowed, which keeps the left branch driven
at ff_hot (design review, G1).

4.2 Follower mode
-----------------

The table gives the figures with UNITY high. The limits are the project's
own for this mode.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, netlist
   * - THD, 10 kHz, 1.2 Vpp
     -
     -
     - -71.05
     - dB
     - -70 max
     - thd, extracted
   * - THD, 10 kHz, 1.4 Vpp
     -
     -
     - -70.75
     - dB
     -
     - thd, extracted
   * - THD, 20 kHz, 1.2 Vpp
     -
     -
     - -65.06
     - dB
     -
     - thd, extracted
   * - THD, 10 kHz, 1.2 Vpp, worst of 30 mismatch samples at ss_cold,
       ss_hot and ff_hot
     -
     -
     - -66.15
     - dB
     - -60 max
     - thd, extracted
   * - Offset, OUT - IN at VCM, nominal
     - -0.0214
     -
     -
     - mV
     -
     - follow_offset, extracted
   * - Offset, sigma (30 samples)
     -
     - 0.630
     -
     - mV
     -
     - follow_offset, extracted
   * - Offset step between the pairs at the handover, sigma (30 samples)
     -
     - 0.500
     -
     - mV
     - 0.7 max
     - follow_offset, extracted
   * - Offset shift, IN from 0.2 V to VDD - 0.2 V, nominal
     -
     -
     - 0.306
     - mV
     - 1 max
     - follow_offset, extracted
   * - Input range with the input stage's gm within 15 % of its mean
     - 0 to VDD
     - 0 to VDD
     - 0 to VDD
     - V
     -
     - follow_op, schematic
   * - Input stage's gm spread, IN from 0 to VDD
     -
     -
     - 0.101
     -
     - 0.15 max
     - follow_op, schematic
   * - Handover, from VDD/2
     - 7.7
     -
     - 25.4
     - mV
     -
     - follow_op, schematic
   * - Phase margin, 50 pF, worst of nine inputs from 0.2 V to VDD - 0.2 V
     - 57.58
     -
     -
     - deg
     - 55 min
     - follow_loop, extracted
   * - Gain margin, 50 pF, worst of nine inputs
     - 12.17
     -
     -
     - dB
     - 10 min
     - follow_loop, extracted
   * - Loop crossover spread over nine inputs, from the mean
     -
     -
     - 0.1045
     -
     - 0.15 max
     - follow_loop, extracted
   * - Slew rate, rising, 20% to 80% of a 1.2 V step
     - 0.966
     -
     -
     - V/us
     -
     - slew, extracted
   * - Slew rate, falling
     - 1.312
     -
     -
     - V/us
     -
     - slew, extracted
   * - Settling to 0.1% of a rising 1.2 V step, 20 pF
     -
     -
     - 1362
     - ns
     -
     - settle, extracted
   * - Settling to 0.1% of a rising 1.2 V step, 50 pF
     -
     -
     - 1438
     - ns
     -
     - settle, extracted
   * - Output noise, 100 Hz to 1 MHz, IN at VCM
     -
     -
     - 27.90
     - uVrms
     -
     - noise, extracted
   * - PSRR, VDD to OUT, 1 kHz
     - 71.59
     -
     -
     - dB
     -
     - psrr, extracted
   * - Supply current, IN at VCM
     -
     -
     - 253.7
     - uA
     -
     - iq, extracted
   * - Supply current, IN at VCM - 0.3 V, VCM and VCM + 0.3 V, tt
     -
     -
     - 234.3
     - uA
     - 400 max
     - iq, extracted
   * - Supply current added to the inverting mode's, IN at VCM + 0.3 V, tt
     -
     - 29.75
     -
     - uA
     - 40 max
     - iq, extracted
   * - Supply current in power-down, whole IP, ff_hot
     -
     -
     - 0.04848
     - uA
     - 1 max
     - pd, extracted, sequencer as kit cells
   * - Model THD against the transistors, 1.2 Vpp
     -
     -
     - 2.591
     - dB
     - 6 max
     - model, model and extracted

The offset is read on a slow ramp of IN and includes the ramp's lag. The
input stage's gm is a device quantity, so it is read on the schematic,
whose DC operating point the capacitance-only extraction leaves
unchanged. The follower slews at less than half the inverting mode's
rate, since its Miller capacitance is doubled. The rising-edge pause at
the handover of design notes 6.16 was measured on the earlier input stage
with mirrors and has not been measured on the present one.

5 Typical curves
================

Each curve is a PNG drawn by a gnuplot script in ``doc/curves/`` from data
written by ``make curves`` (tt, extracted core, or the schematic where a
caption says so) or ``make sweep`` (the model at every corner). The
pictures are generated and committed with their scripts.

.. figure:: thd_sweep.png

   Inverting mode, THD at 10 kHz against amplitude. The lines are the model
   fitted at each corner and the points are the transistors with the
   extracted core, at 1.2 Vpp and 1.4 Vpp.

.. figure:: follow_thd_sweep.png

   Follower mode, THD at 10 kHz against amplitude, model lines and
   transistor points. The dashed lines are the model with its tables
   bridged across the handover (within 0.15 V of VCM), so the gap between
   a solid and a dashed line is the handover's part of the THD.

.. figure:: follow_input.png

   Follower input stage against IN with the output held at VDD/2: each
   pair's transconductance and their sum (schematic), and the offset
   OUT - IN on a slow ramp (extracted core).

.. figure:: mode_change.png

   UNITY changes while awake with IN at VCM + 0.3 V, with the sequencer in
   d_cosim. READY falls on the second clock edge after each change and
   rises 3.19 us after it.

.. figure:: loop_gain.png

   Loop gain and phase with 10 kOhm in parallel with 50 pF, loop broken at
   the core's output, inverting mode.

.. figure:: noise_density.png

   Output noise density, inverting mode.

.. figure:: wake.png

   Wake-up from PD release with IN at VCM + 0.6 V, with the sequencer in
   d_cosim.

The model's sweep (``doc/records/sweep.txt``) shows where the handover
sets the follower's THD. Up to 1.4 Vpp the fitted model lies 1.3 to 36 dB
above the bridged one at every corner, so the handover sets the THD there.
At ss_cold and ss_hot, where VDD is 1.62 V, the two meet from 1.5 Vpp on
and the THD rises to -55.2 and -50.9 dB at 1.6 Vpp, since OUT then
reaches the clipping levels. At 1.4 Vpp, which no fit uses, the model is
within 1.9 dB of the transistors in both modes.

6 Power-down and wake-up
========================

PD high resets the sequencer asynchronously, clears its four outputs at
once, and stops its clock at an AND gate ahead of a kit clock-gate cell,
so the clock toggles no internal node. The bias shunts
pull every bias gate to its rail and sink IREF to VSS, the output gates are
pulled to the rails, and the feedback switch opens, so OUT is at high
impedance and the load returns it to VDD/2. The power-on reset holds the
same state while VDD rises and releases the sequencer below the supply
range, so READY marks a valid OUT only while VDD is within 1.62 to 1.98 V.
A supply that rises more slowly than the wake sequence can raise READY
while OUT is not yet valid. Where READY must be trusted while the supply
rises, PD must be held high until VDD is in range.

When PD falls, the release passes a two-stage synchroniser, and a
saturating counter then sets each enable at its count. The table gives the
counts and their times at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - Output
     - Count after release
     - Time
     - Action
   * - BIAS_EN
     - 0
     - 0.2 us
     - bias generator starts and settles 2.2 to 3.0 us later
   * - AMP_EN
     - 20
     - 2.2 us
     - input stage and folded branches start, output still off
   * - OUT_EN
     - 40
     - 4.2 us
     - output stage and feedback switch on, OUT slews to its level
   * - READY
     - 70
     - 7.2 us
     - OUT valid

At and after READY, OUT stays within 0.0016 mV of its final value at every
corner (wake bench, worst at ss_cold in the run of section 9). At tt it
settles about 0.5 us after OUT_EN (wake curve of section 5). The bias
settling times are the model fit's time from BIAS_EN to the last bias line
entering a 1% band.

A change of UNITY while awake passes a two-stage synchroniser of its own.
READY falls on the second clock edge after it, and the count restarts at
40, so READY rises again 30 edges after the synchronised change, 3.19 us
after UNITY. OUT is within 1 mV of its new level 1.36 us after UNITY at
worst, with the 1.2 V move between the two modes' levels at ss_cold
(mode_change bench).
A change during a wake before the count reaches 40 (OUT_EN) leaves the wake
as it is, and one after it restarts the count at 40, which lengthens the
wake by up to 3.0 us. A change in power-down takes effect at the next wake.
The table gives the mode change's timing.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 8 16

   * - Interval
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - UNITY to READY low
     - 2
     - 2
     - 2
     - edges
     - mode_change
   * - UNITY to READY high again
     - 3.19
     - 3.19
     - 3.19
     - us
     - mode_change
   * - Analog UNITY edge to OUT leaving its level by 10 mV
     - 4.6
     - 6.9
     - 28.4
     - ns
     - model fit
   * - Analog UNITY edge to OUT within 1 mV, 0.6 V move, to the follower
     - 0.51
     - 0.59
     - 0.83
     - us
     - model fit
   * - The same, back to the inverting mode
     - 0.33
     - 0.40
     - 0.60
     - us
     - model fit

The first two rows are from the clean-clone CI run of commit fabe8ac, the
others from the transistor decks of the model's fit in ``make spectrum`` on
commit e0ef71b, where the real-number model gives 0.49 to 0.78 us and 0.34
to 0.44 us for the same moves. The "Analog UNITY edge" is the
synchronised copy that the sequencer gives the analog blocks.

7 Application notes
===================

7.1 Inverting mode
------------------

VCM drives MOS gates only and carries no DC current. Its source impedance
adds its own thermal noise to OUT with the noise gain of 2, which 4kTR puts
at about 26 uVrms over 100 Hz to 1 MHz for 10 kOhm at 27 C. The block
benches feed VCM through 5 kOhm and the system benches through 10 kOhm, so
every figure above includes that noise. A source impedance above 10 kOhm has
not been characterised.

IREF is 10 uA into an NMOS diode at about one threshold above VSS. In
power-down a switch shunts IREF to VSS, so the reference must tolerate its
output being held near 0 V. The supply current figures do not include IREF.

The load is rated at 10 kOhm or more to VDD/2 and up to 50 pF. A load
returned to VSS or VDD draws DC current through the output devices and
shifts the clipping levels, and it has not been characterised.

7.2 Follower mode
-----------------

With UNITY high, IN drives MOS gates and the 20 kOhm input resistor, which
carries no current while OUT follows IN, so the source sees a high
impedance at DC. VCM still sets the handover between the input pairs, so
it must be present in this mode too. The input may reach either rail, and
OUT follows it until the output stage clips near each rail.

Every input crossing mid-supply moves the input stage's tail from one pair
to the other. The step of offset between the pairs and the
transconductance's bump at the handover set the follower's THD (section
4.2). A signal that stays on one side of the handover does not cross it
and can be expected to distort less, but that case has not been simulated
on the transistors. The follower slews at 0.966 V/us at worst, so a full
1.2 Vpp sine stays below its slew limit up to about 256 kHz. The supply
current rises with IN above mid-supply, by 29.75 uA at VCM + 0.3 V at tt,
where the switch takes the tail to VSS.

8 Layout
========

The core, from the input stages to the output stage, is drawn by
``layout/citob_core.tcl`` from the kit's device generators in two rows that
face one routing channel, 1054.0 um by 51.0 um (54,647 um2 as signoff reports it). The follower's stage takes the left end,
with both of its pairs in common centroid. The load resistors sit above
the loads as interleaved units. The inverting
input pair is a common-centroid ABBA array with dummies, and the floating
NMOS pair and its left-branch copy form a second ABBA group. The Miller capacitors and nulling
resistors sit beside the output pair. The core passes both DRC decks and
LVS, and every figure of section 4 marked extracted uses its
capacitance-only extraction. The bias generator, feedback network and
power-on reset are not drawn. The sequencer is routed by the stock flow,
and the power-down figure simulates its Yosys mapping as kit cells.

.. figure:: citob_core_layout.png

   citob_core as drawn, generated from the GDS by ``doc/citob_core_layout.py``.

9 Sources of the figures
========================

Sections 1, 4 and 7 take every simulated figure from the clean-clone CI run
of commit 13ff90c, whose figures the README also gives. Its ``make test``
ran ``signoff run`` on each configuration in 1,181 s of wall time on 8
cores, and citob, citob_core and citob_schematic ended SIGNOFF PASS. Since
that commit the circuits have changed only in the junction sizes of four
devices of the core's schematic, which the extracted core takes from its
layout instead (commit 8621738). The rows on the extracted core are
therefore those of the present circuit. The rows read on the schematic (the
follower's gm, its spread, its input range and the handover) come from the
schematic as it was before that change, and before follow_op's iteration
limit was raised.

Of that run only the figures that the README gives were kept, and section 4
says how its tables place them. The datasheet rows of
``signoff/citob.toml`` whose values that run printed but did not keep
(output swing at THD of -60 dB, loop unity-gain frequency, closed-loop
bandwidth, and the inverting mode's slew rate, settling and PSRR at 100 kHz
on the transistors) are not given, nor are the clipping levels of the model
fit.

The mode change's analog timing in section 6 comes from the model fit of
``make spectrum`` on commit e0ef71b. The curves of section 5 were drawn by
``make curves`` started on commit 6790941. ``doc/records/`` comes from
``make sweep`` and ``make spectrum`` on commit e0ef71b, whose only
uncommitted changes were the two sweep plots' gnuplot scripts, which the
records note as uncommitted changes. The noise figures are the ``.noise``
analysis of the amplifier with its enables held static, as ngspice has no
periodic noise analysis, so they are estimates for the clocked system.
