.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met on the way, with fixes
.. ----------------------------------------------------------------------------

=====================
CITOB design notes
=====================

Each failure in sections 1 and 2 was seen in a simulation of the named bench
on the schematic, and each in section 3 while drawing or extracting the core.
The first figures come from hand runs of the op bench with ideal 20 kOhm
resistors in place of citob_fb, before that block existed.

1 Operating point and linearity
===============================

1.1 Folding sinks in triode
---------------------------

The first VCN diode (nfet_01v8, W 3 um, L 0.5 um) ran at nine times the
current density of the NMOS cascodes. At tt the folding nodes sat at 92 mV
against a sink VDSAT of 93 mV, so the sinks carried 25 uA in place of 30 uA.
The diode was made W 1 um, L 1 um. The folding nodes now sit at 187 to 242 mV
over the five corners (op bench, hand runs).

1.2 Load mirror in triode
-------------------------

With the first VCP diode (pfet_01v8, W 2 um, L 0.5 um) and LVT load devices of
W 20 um, L 2 um, the load devices had VSD of 0.14 V against a VDSAT of 0.23 V
at tt. The loads were widened to W 100 um, L 1 um (VDSAT near 0.09 V), the PMOS
cascodes to W 120 um, and the VCP diode to W 16 um, L 1 um.

1.3 Right PMOS cascode at ff_hot
--------------------------------

The output PMOS is LVT, and at ff_hot its VSG at rest falls to 0.30 V, so PG sits
within 0.3 V of VDD. With the cascode bias of 1.2, the right PMOS cascode had
VSD of 25 to 60 mV against a VDSAT of 74 to 92 mV at ff_hot. The stronger VCP
diode of 1.2 moved the cascode source up, and the cascode now keeps 55 mV of
margin there, while the load devices keep 44 mV at ss_cold.

1.4 Quiescent current
---------------------

With the P-stack copy of the output PMOS at 1/13 of it, the output pair drew
156 uA at tt. The copy was widened to 1/9, which gave 117 uA at tt, 75 uA at
ss_cold and 162 uA at ff_hot. Since the mend of 1.5 the copy is still 1/9 of
the output PMOS at the same L, and the pair draws 107 uA at tt, 71 uA at
ss_cold and 141 uA at ff_hot (op bench in the schematic configuration).

1.5 Right PMOS cascode with fast PMOS at 85 C
---------------------------------------------

At the kit's fs corner with 1.62 V and 85 C the LVT PMOS is fast (its
threshold is near 143 mV), so the output PMOS needs little VSG and PG rests
only 0.24 V below VDD. The right PMOS cascode then sat 4.8 mV into triode at
rest and 33.6 mV at the trough, where PG rises further. The open-loop error
jumped at the trough, and THD fell to -66.1 dB with HD2 -66.2 dB. The crest
margin of the sourcing device (16 mV) was a smaller, second cause. Note that
the kit's fs corner makes the LVT PMOS fast and the LVT NMOS slow here (at
27 C, W 10 um, L 0.5 um and 0.9 V of drive the PMOS gives 250 uA against
169 uA at tt), the opposite of what its name suggests.

Three attempts kept L at 0.5 or 0.75 um and failed, all at fs, 1.62 V, 85 C:

* W 300 um at L 0.5 um with a wider copy raised the crest margin to 47 mV,
  but the lower VSG at rest lifted PG, and THD fell to -65.0 dB.
* L 0.75 um at W/L 600 and 500 gave -67.9 and -70.5 dB, because the higher
  W/L gave back the threshold that the longer L gained.
* L 1 um at W/L 500 and 600 gave -74.1 and -71.0 dB.

The output PMOS now runs at W 400 um, L 1 um (W/L 400 as before), where the
LVT threshold is 51 to 58 mV higher than at 0.5 um, so PG rests lower. The
P-stack copy follows at W 44 um, L 1 um, and the header and its copy are 1.5
times wider (crest drop 7.1 mV down to 4.7 mV). At that crossing the right
cascode now keeps 55.3 mV at rest and 15.2 mV at the trough, the sourcing
device 34.2 mV at the crest, and THD is -77.8 dB. W/L 360 gave -79.2 dB but
only 24 mV at the crest, so it was not taken. The costs over the five
corners are 2.5 to 5.7 degrees of phase margin and 8 to 12 % of Iq. The op
bench now checks the right cascode at every point of its sweep, where it was
checked at rest only.

1.6 Feedback switches with slow NMOS and low passives
-----------------------------------------------------

After 1.5, THD at ss with low passives and -40 C was -72.1 dB, and -73.2 dB at
fs, 1.62 V, -40 C. The amplifier's own input error showed almost no
curvature there (about 9 uV). The cause was the two LVT switches of citob_fb
at INM (W 120 um), whose 101 to 120 Ohm move by about 8 % over the swing in
opposite directions, which modulates the gain and gives HD2. At W 240 um
THD is -81.9 and -84.1 dB at those crossings and -84.2 dB at ss_cold, for 2.5
to 3 degrees of phase margin from the added capacitance at INM.

2 Sequencer in d_cosim
======================

2.1 Outputs unknown after a reset at time zero
----------------------------------------------

The first wrapper passed PD straight to the asynchronous reset. PD is high
from time zero, so the reset had no edge and every output stayed unknown, and
READY rose right after the first release in the wake bench. The wrapper now
takes its first input sample at 1 ps, which gives the reset its edge.

2.2 Double clocking through the bridge
--------------------------------------

The adc_bridge reports an unknown level between its thresholds, so a clock
edge reached the flops as 0 to unknown to 1 and could clock them twice. The
wrapper holds each input's last known level while the bridge reports unknown.

2.3 One transient per deck
--------------------------

A second tran in a deck with d_cosim hangs ngspice, because Icarus can't be
restarted. The wake bench therefore runs both input levels in one transient,
with a power-down between the two wakes.

3 Layout
========

3.1 Generator traps
-------------------

Each trap below was met while drawing citob_core with the kit's generators
in Magic, with its fix in layout/citob_core.tcl.

* With L = 0.15 um and more than one finger the generator puts the gate
  contacts on alternate sides, so a strap on one side missed half of the
  fingers. A poly bar now joins the gates along the strapped side.
* The unused gate pads on the other side are metal1 islands of 0.067 um2,
  under the 0.083 um2 minimum area, and get a metal1 bar.
* Turning off the contacts of one side (topc 0 or botc 0) moves the
  diffusion off centre, so both sides keep their contacts.
* The guard ring has local interconnect only. One side is given metal1
  (viagt or viagb 100), and that 0.23 um strip is widened by painted metal1
  to take a via1.
* The MIM generator stops at 30 um a side unless it is given wmax and lmax.
  A single 45 um plate passes both DRC decks.
* A via2 that ends flush with a metal3 wire leaves notches under 0.3 um, and
  a lone via landing is under the metal3 minimum area. Wires are extended
  over their vias, and lone landings get a 0.6 um pad.
* A label over a via moves to the via layer, so ports are labelled on plain
  metal.
* Magic exits 0 when the script stops with an error. The Makefile keeps its
  log in build/layout/magic.log and fails when no GDS was written.

3.2 Cost of extraction
----------------------

The capacitance-only extraction adds 1.77 pF of wiring in all, and 13 to
103 fF on each port net that carries a wire estimate in citob_analog. Those
estimates stand for the routes between the blocks, which are not drawn, so
they stay. Magic also finds about 176 fF between the plates of each Miller
capacitor beyond the device itself, about 4 % more Miller capacitance.
Before the mends of 1.5 and 1.6, THD at tt was -94.3 dB on the schematic and
-93.9 dB on the extracted core, and the phase margin 70.40 and 70.33
degrees (signoff sim of thd and stb at tt). After them, extraction costs up
to 1.8 degrees of phase margin (60.7 degrees at ff_hot) and 1.8 dB of THD
(ff_cold), and the design review gives the figures at every corner.

4 Real-number model
===================

4.1 Structure of the fit
------------------------

The model closes its own loop. The first stage integrates the error at the
amplifier's gain-bandwidth, set so that the model's loop gain at 10 kHz
equals the transistors', and a second pole, set from the phase margin at
20 pF, follows it. The output stage's nonlinearity enters as a table of the
loop gain at 10 kHz against the output level, taken from AC runs with OUT
held at 33 levels. The feedback switches' nonlinearity is outside the loop,
so a cube fitted to the slow-ramp transfer is added at OUT. At tt the table
alone gives -98.7 dB and the cube alone -104.7 dB, and both together
-97.8 dB, against -96.2 dB on the transistors (the tt fit's parameters, rerun
in the model by hand with one part removed).

A fit from the transistors' own harmonics at 1.2 Vpp would make the
agreement row hold by construction, so no harmonic of the judged sine is
used in the fit.

4.2 DC sweep under the compatibility mode
-----------------------------------------

A .dc sweep of the closed loop took 4 s by hand and more than 2 minutes
under signoff, with gmin stepping at every point at every corner. The cause
is the HSPICE compatibility mode (ngbehavior=hsa) that signoff's start-up
file sets. Every analysis mode was slow there, even with the default
tolerances. The fit now ramps IN over 1 ms in a transient, which takes 5 s.
The ramp's constant lag of about 0.1 mV goes into the fitted offset.

Each AC run of the level table also restarts from gmin stepping, so the loop
fit is the longest part after the transistor sine. The separate operating
point at each level was dropped, and OUT is mapped from the IN level through
the fitted transfer.

4.3 Deck traps
--------------

* Vectors belong to the plot that made them. A loop counter that was set
  before an AC run is gone after it, so each pass returns to the loop's
  own plot with setplot.
* ngspice writes notes to stderr unbuffered and figures to stdout buffered.
  With both in one file, a gmin note landed inside a table row and the row
  was lost. The two streams now go to separate files, and the fit fails
  unless it reads all 33 rows.
* A line containing "failed" is not always an error. "Dynamic gmin stepping
  failed" is followed by true gmin stepping, which converges, so the fit
  fails only on errors, failed measures and aborted analyses.

5 Sequencer flow
================

5.1 Leakage corner
------------------

The flow's fast timing corner is the kit's ff -40 C library, where the cells
leak about 3,000 times less than at 100 C. The sequencer's leakage in
power-down is therefore read from the ff 100 C 1.95 V library, above the
specification's 85 C, so the estimate is high.

5.2 OpenROAD traps
------------------

* The max fanout violation count crashes unless the checks have been
  reported once, so the flow script reports them first.
* The power report crashes when a defined clock is held constant, and it
  ignores case analysis. The leakage session reads no SDC and sets every
  level as an activity, the tie cell's pins included.

5.3 Reset at time zero in Icarus
--------------------------------

A reset set by a declaration initializer (logic pd = 1'b1) has no edge, so
the flops miss it and stay unknown without a clock. The reset test drives
its resets from an initial block.

6 Follower mode
===============

Each failure below was seen with ``signoff sim`` of the named bench on the
schematic, at the corners given.

6.1 Mirrors copying high
------------------------

The first PMOS mirrors that carry the NMOS pair's current into FL and FR had
no cascode. Their diodes sat at about 0.41 V VSD and their outputs at 1.5 V,
since the folding nodes rest near 0.22 V, so the copy came out 42 % high at
tt. The branch currents then moved with the split between the pairs, and
the output pair's Iq varied by 47 % over the input range (follow_op, tt). An
output cascode gated from VCP left the copy 15 % low at ss_cold and 8 % high
at ff_hot. The mirrors are now wide-swing cascoded mirrors with their own
gate bias VCF, which gives both bottom devices the same VSD, and the Iq
varies by 7.5 % or less at five corners.

6.2 Mirror cascode bias
-----------------------

VCF comes from one narrow LVT diode. At W 1 um, L 4 um the bottom devices
kept 0.2 to 0.3 V but the diode-side cascode kept only 27 mV at ff_hot and
the copy was 10 % high there. At W 4 um, L 1 um and W 2 um, L 1 um the
bottom devices fell to 6 and 40 mV, into triode. At W 1 um, L 1.5 um the
bottom devices keep 0.12 V or more and the cascodes 0.09 V or more at
ss_cold and ff_hot, which is as far as the 0.22 V of VSG at ff_hot allows.

6.3 Unequal pair transconductance
---------------------------------

With the NMOS pair at W/L 720 in weak inversion its gm over Id was 28 /V
against 17.7 /V for the PMOS pair, and with the mirror error of 6.1 the loop
crossed at 4.2 MHz with the NMOS pair against 2.2 MHz with the PMOS pair
(follow_loop, tt, 53 deg of phase margin). The NMOS pair now runs in moderate
inversion (W 90 um, L 8 um), which also raises its VGS and its drain
headroom with IN at VDD, and the PMOS pair is W 300 um, L 3 um. The input
stage's gm varies by 9.8 % or less over the input range at five corners.

6.4 Idle follower pair in the inverting mode
--------------------------------------------

Both gates of the follower's PMOS pair swing in the inverting mode (IN and
OUT), while its drains sit on FL and FR near 0.22 V. With its common source
floating the pair pumped charge into FL and FR at the troughs, and THD at
ff_hot and 1.62 V fell to -61.2 dB. Clamping the common source
to VSS with the well still on it made -57.7 dB, because the well then
forward-biased the drains. A well on VDD fixed the inverting mode but pushed
the handover at ss_cold down to IN of 0.57 V, where the NMOS tail is still
in triode. The well is now switched: it is the common source while the
follower runs and VDD while it is idle, and the common source is clamped to
VSS only when idle. THD at ff_hot and 1.62 V is back at -89.2 dB.

6.5 Clamped tail of the inverting pair
--------------------------------------

Clamping the inverting pair's common source to VSS in the follower mode put
its well 0.22 V below FL, and with IN at 0.2 V its FL-side terminal
conducted. The follower's offset at ff_hot moved by 3.7 mV there (22 mV of
shift in all). The clamp was removed, so the inverting pair's common source
floats while the follower runs, as it does in power-down. The follower's
THD at ff_hot is -69.0 dB with it against -69.5 dB with the pair removed.

6.6 Follower Miller capacitor switches
--------------------------------------

The switches of the follower's Miller capacitors add to RZP and RZN. At
ss_cold with OUT near mid-supply the first T-gates (W 10 um and 20 um)
barely conducted, and the crossover rose from 2.0 to 3.3 MHz between 0.85
and 1.0 V (follow_loop, a crossover spread of 0.54). LVT switches fixed the
spread but leaked at ff_hot in the inverting mode, where THD at 1.62 V fell
to -70.1 dB. Standard switches at eight times the first width give a spread
of 0.098 or less. The idle capacitors' lower plates still rode on PG and NG
into a junction at the crest (-75.5 dB at ff_hot and 1.62 V), and each is
now shorted across itself while idle.

6.7 Offset step between the pairs
---------------------------------

The step at the handover has a sigma of 1.06 mV over 30 samples at tt
(follow_offset), against 0.7 mV. A run with ideal mirrors gives 0.51 mV, so
the two mirrors carry about three quarters of the variance. Two further
attempts were recorded. Mirrors at L 2 um with the pairs 1.5 times larger
gave 0.91 mV, and mirrors of 800 um2 each gave 0.78 mV, but both put up to
27 pF on DL and DR, and the follower's phase margin fell to 55.6 deg at
ff_hot. The mirrors' gm over Id can't be lowered, since a larger VSG takes
the NMOS pair's drain headroom with IN at VDD (40 mV at ss_cold). The row
stays open with the first sizes. On the extracted core the step's sigma
was 1.28 mV in the CI run of commit 77032f9 and is 1.22 mV in that of
commit c3fc467, where the follower's THD under mismatch at ss_cold meets
-60 dB in each of its 10 samples with 0.9 dB to spare in the worst.

With the input stage of 6.11 the step's sigma is 0.994 mV on the
schematic and 1.143 mV on the extracted core (``signoff sim`` of
follow_offset, 30 samples at tt). Three more attempts were made on that
stage, each with ``signoff sim --schematic`` of follow_offset at tt and its
30 fixed-seed samples. Each is recorded with its patch in
``doc/records/follow_step/``, which the row's out_of_reach key lists.

* Mirrors at W 800 um, L 0.5 um, the same area with 0.11 V less VSG at
  ss_cold, which would give the NMOS pair drain headroom for weak
  inversion: 1.092 mV, since the shorter mirrors have the higher gm over
  Id (22.5 /V against 19.8 /V at ss_cold).
* Those mirrors and the NMOS pair at W 180 um, L 4 um, whose higher gm
  over Id shrinks the mirrors' share: 0.912 mV, but the NMOS pair's gm is
  then 25 to 36 % above the PMOS pair's, and the gm spread reaches 0.21.
* Mirrors of 800 um2 each at W 800 um, L 1 um: 0.786 mV, with the
  follower's phase margin at ff_hot down from 64.2 to 60.2 deg and the
  mirror group 275 um longer in the core's strip.

With mirrors of 40,000 um2 (W 4000 um, L 10 um), whose mismatch is
negligible, the two pairs alone give 0.502 mV, so the mirrors carry
0.858 mV. The 0.7 mV budget leaves them 0.488 mV, a third of their
variance, or mirrors of about 1,250 um2 each on the schematic and more on
the extracted core, whose step is 15 % larger. The phase margin and the
floorplan can't carry that, so the row stayed open with the first mirrors
until the input stage of 6.18 removed them.

6.8 Leakage of the idle switches in power-down
----------------------------------------------

The first extracted run put the power-down current at 1.08 uA at ff_hot,
above the 1 uA limit. The short across the idle Miller capacitor held CFP at
PG, which power-down pulls to VDD, so the off PMOS half of the 160 um
T-gate leaked 0.68 uA from VDD into OUT. The short now closes only while
the inverting amplifier is enabled (SPEC_ENB for XCFPS, OUT_EN and FOL_ENB
in series for XCFN). The well switch XWFS leaked 97 nA into the common-source
clamp and is now W 1 um, L 0.5 um. Opening the common-source clamp in
power-down as well was tried, but then the pair's channels coupled IN to
OUT and OUT moved by more than 1 mVpp, so the clamp stays. The schematic
gives 0.29 uA at ff_hot (pd).

6.9 DC sweeps under signoff
---------------------------

The first follower offset bench swept IN in 10 mV steps with a DC sweep.
On the extracted core each corner took more than 9 minutes, because signoff's
compatibility mode runs gmin stepping at every point (4.2). The bench now
ramps IN over 5 ms in a transient. It gives the same shift and step within
3 uV on the schematic and takes 40 s a corner on the extracted core.

6.10 Slew fit that read the input edge
--------------------------------------

The model's slew fit took the steepest point of OUT over a 1.2 V step. With
the follower stage in place that point is no longer on the slewing edge: in
the 5 ns of the input edge the step couples through the resistors and the
Miller capacitors, and OUT moves at about 5 V/us for a few nanoseconds
(5.28 V/us at tt from the fit's deck on the extracted core of commit
2a0cd34, against 3.00 V/us between 20% and 80% of the same edge). The
planted fault that halves the PMOS bias went unnoticed in the CI run of
commit ba048e4. In the fault's run folders of a clean-clone run of commit
2a0cd34 the steepest point stayed at 4.2 to 4.7 V/us (tt, ss_hot and
ff_hot), above the 2 V/us bound, while the fit's deck on the fault's tt
netlist slews at 1.36 V/us between 20% and 80%. The fit now takes the
slope between 20% and 80% of each edge, as the slew bench does, so
model_slew and the model's slew limits are the slewing edge's. Both now
run one deck, benches/slew_step.inc, so the two cannot drift apart. In the CI
run of commit 77032f9 model_slew is 2.51 V/us at worst (ss_cold), and the
fault gives 1.04 to 1.47 V/us at all five corners.

6.11 Transconductance across the handover
-----------------------------------------

The follower's THD at 10 kHz was -68.2 dB at ff_hot, and it grows about
6 dB an octave. In the thd run at ff_hot the error of OUT against IN has a
fundamental of 2.7 mV, the loop's error at 10 kHz, and its residue follows
the input stage's gm over the swing: smaller where the gm is higher. The
stage's gm (follow_op) had three faults.

* The handover sat where VSW put it, a fixed drop below VDD: 0.17 V below
  mid-supply at ss_cold and 0.23 V above it at ff_hot, so the gm's bump
  lay off the sine's centre and gave HD2 (-70.7 dB at ff_hot).
* The NMOS pair's gm was 2 to 11 % above the PMOS pair's at VCM +- 0.5 V.
* Where both pairs conduct, the gm rose by 4 to 14 % over the mean of the
  two ends, because each pair's gm over Id falls with its current in
  moderate inversion. At ss_hot, with the kept sizes below, the NMOS
  pair's gm over Id is 19.0 /V at 4 uA and 14.5 /V at 14 uA, while the
  PMOS pair's moves by 4 %.

The current switch's gate is now on VCM, which puts the handover 6 to
24 mV above mid-supply at the five corners (follow_op, the row
follow_handover), and VSW and its diode are gone from citob_bias. The
PMOS pair is now W 400 um, L 2.5 um (W/L 160 against 100), which brings
the ratio of the two ends to 0.94 to 1.03. Each
variant below was run on the schematic from signoff's own run folders of
thd (UNITY high), follow_loop and follow_op, with the variant's core in
place. The THD is the worst of the five corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input stage
     - THD, worst
     - gm spread
     - Phase margin, ff_hot
   * - Before: PMOS W/L 100, VSW below VDD
     - -69.0 dB (ff_hot)
     - 0.128
     - 64.8 deg
   * - Switch on VCM
     - -69.5 dB (ff_hot)
     - 0.115
     - 64.5 deg
   * - and PMOS W 600, L 1.5 (W/L 400)
     - -69.7 dB (ss_hot)
     - 0.143
     - 65.5 deg
   * - and PMOS W 450, L 2 (W/L 225)
     - -71.2 dB (ss_hot)
     - 0.116
     - 64.6 deg
   * - and PMOS W 400, L 2.5 (W/L 160), kept
     - -73.1 dB (ss_hot)
     - 0.104
     - 64.3 deg
   * - Both pairs in weak inversion: PMOS W 1000, L 1; NMOS nfet_01v8
       W 1000, L 1 with 12 % of each device cross-coupled; mirrors at
       L 0.5
     - -68.6 dB (ff_hot)
     - 0.163
     - not read, loop failed at ff

On the extracted core the kept stage gives -72.38 dB at ss_hot and
-79.65 dB at ss_cold (``signoff sim`` of thd), and on the schematic a gm
spread of 0.060 (ff_cold) to 0.104 (ss_cold), where the bound is 0.15
(follow_op).

The spread of 0.05 that the plan aims at was not reached. A flat gm across
the handover needs both pairs deep in weak inversion, where gm is
proportional to current. There the pairs no longer track: from 85 C to
-40 C the LVT PMOS's gm over Id rises by 1.28 to 1.31 times at W/L 4000
to 6000 and the NMOS's by 1.42 to 1.45 times, so the ratio of the two ends
spread from 0.98 to 1.24 over the corners (the last variant above, where
ss_hot, the one corner with the ends equal, gave -85.4 dB). The NMOS pair in weak
inversion also loses its drain headroom with IN at VDD at ss_cold unless
the mirrors go to L 0.5 um, which raises the step (6.7). In moderate
inversion both types' gm over Id rise by about 1.2 times from tt to
ss_cold, so the ends track, and the bump stays. Smaller follower Miller
capacitors (30 by 30 um) raised the crossover and gave 2.3 to 2.9 dB more,
but the follower's phase margin fell to 54.3 deg at ff_hot.

6.12 Power-down entered from the follower
-----------------------------------------

The pd bench started in power-down, so with UNITY high it ran the state of
UNITY low. It now wakes the IP in its mode and raises PD once READY is
high. Entered that way, the floating class-AB nodes keep their awake
charge: 48 us after PD at ff_hot with UNITY low, L1 sat at 1.73 V against
1.06 V from a reset start and L2F at 1.47 V against 0.13 V. The supply
current hardly moves with them. Two runs of 60 us with nearly the same
steps, one from awake and one from reset, read 0.310 and 0.305 uA over
20 to 30 us and 0.299 and 0.296 uA over 45 to 60 us. Within one run the
averages of windows of 10 to 15 us scatter by 0.06 uA, because the clock
gate's switching is part of this current (7.2). The bench averaged it
over the sine's whole period of 100 us, and read 0.318 uA at ff_hot with
UNITY low and 0.315 uA with UNITY high. That figure holds against a
longer window and a finer step: the deck of commit aed64da run to 430 us
at ff_hot with UNITY low reads 0.318, 0.316, 0.315 and 0.315 uA in its
four 100 us windows, and 0.318 uA with its step capped at 5 ns (ngspice
runs of that commit's run folder). An earlier version of this note gave
0.40 to 0.45 uA for every 100 us of a 400 us run, which does not
reproduce. Since 6.13 the clock stops at its first gate in power-down,
and the sequencer is counted.

The follower's stage draws 58.6 nA of it at ff_hot (pd_branch, schematic),
against the 50 nA of the plan. Nearly all of it is the leakage of the two
LVT mirror outputs XMOL and XMOR, 29 nA each, through their cascodes into
FL and FR, and from there through the idle PMOS pair to its common-source
clamp. Pull-ups on MOL and MOR were tried and raised it to 67.3 nA, since
the cascodes then leak with the whole supply across them, and were
dropped.

6.13 Power-down of the whole IP
-------------------------------

The pd bench counted the analog blocks and the clock gate, while the
sequencer ran in d_cosim and drew no current. Its leakage was added by
hand from the routed sequencer's Liberty power report. The bench now
simulates the sequencer as sky130_fd_sc_hd cells. Yosys maps
citob_seq.sv onto 62 cells (14 dfrtp_1 flops) and OpenROAD writes the
gate netlist as SPICE with its supply pins from the kit's CDL views
(``make rtl``). The top cell is the same for both views of the
sequencer, and a deck includes one of them.

Four failures were met on the way.

* The counter's nets came out as count[0] to count[6]. ngspice reads a
  bracket in a node name as an index, so the seven bits did not stay
  apart, and READY rose at 3.65 us in place of 8.15 us. Every internal
  net now gets a plain generated name.
* At the default tolerance the counter skipped states at clock edges,
  though the same netlist counts right in Icarus with the kit's Verilog
  models. With the sequencer alone at ff_hot, one flop's D input swung to
  1.87 V inside a 535 ps step across a clock edge and the flop took it.
  Steps capped at 50 ps gave the gate-level sequence on all 57 internal
  nets at every clock period to 2.9 us. In the full deck at ff_hot READY
  rose at 2.65 us with the default reltol, at 9.85 us with 3e-4, at
  11.45 us with 2e-4 and at 8.45 us with trtol 1 and reltol 5e-4, never
  with xmu 0.4, and not within 12.5 us with chgtol 1e-16. With reltol
  1e-4 it rises at 8.151 us in both modes. The deck asks for 1e-4 and fails when READY
  does not rise on its count's clock edge. OpenSTA gives the mapped
  netlist 39 ps of hold slack between flops at ff, 100 C and a 1 ns clock
  edge, since it has no clock tree or hold buffers, so the sequence is
  sensitive to the step. The routed sequencer has 0.145 ns (flow_hold).
* The clock ran into the clock gate, whose latch clock toggled in
  power-down. CLK now meets an AND gate held low by PD before the clock
  gate, and the clock_share bench reads what the running clock adds to
  the clock path's current at ff_hot: 0.81 nA with the AND gate first,
  and 102 nA in a hand run of the same deck with the AND gate bypassed. In the full deck the clock stopped
  at 12 us against one that ran on changed the average by 0.54 nA.
* The clock's edges in power-down cost 3.6 s of CPU time for every
  microsecond of the kit-cell run (726 s against 300 s for the run with
  the clock stopped at 12 us). Both power-down benches therefore stop the
  clock 1 us after PD, and the clock's share is clock_share's figure.

The supply current in power-down follows the slope of IN, which reaches
the supply through capacitance. Over the 10 kHz period, windows of 10 us
read 52 to 209 nA at ff_hot, highest where IN falls fastest, while the
windows about the crest and the trough read 124 and 136 nA (kit-cell run
with the clock running). The bench averages over the whole period and
reads 0.1300 uA at ff_hot with UNITY low and 0.1269 uA with UNITY high
(clean-clone CI run of commit fabe8ac). The figure holds
within 1 % against a longer window and a finer step. Run to 230 us, the
same deck reads 0.1282 uA over the second period and 0.1291 uA over both
(-0.7 %), and with its step capped at 5 ns in place of 50 ns it reads
0.12994 against 0.12997 uA (ngspice runs of the pd deck at ff_hot with
UNITY low, from a ``signoff sim`` run folder of the same circuit). The 0.318 uA of 6.12 falls to 0.130 uA because the
clock no longer toggles the clock gate, and the sequencer's cells draw
6.7 nA of the new figure (below).

The sequencer alone, held in reset with its clock low, draws 6.7 nA at
ff_hot and 15.4 nA with the ff corner at 100 C and 1.95 V (ngspice of
the kit-cell netlist). The routed sequencer's Liberty report gives 0.55 uA
at ff, 100 C and 1.95 V, 36 times the simulated figure, so the estimate
that the datasheet added by hand was far high. It stays printed as a
cross-check (pd_logic_leakage).

6.14 Follower at the skewed crossings
-------------------------------------

``make crossings`` runs follow_op, follow_loop and thd with UNITY high at
sf and fs with 1.62 V, at -40 C and 85 C, and writes
doc/records/crossings.txt. Every follower row is met there but the gm
spread. Two input-stage faults appear near the rails.

* At sf, -40 C the NMOS pair leaves saturation above 1.50 V of input.
  Its drains sit one mirror VSG below VDD (DL = 0.93 V at every input),
  and its VGS is 0.715 V, so with IN at VDD its VDS is 0.027 V against a
  VDSAT of 0.116 V. Its gm falls from 226 uS a device at 1.50 V to 121 uS
  at 1.62 V, and follow_gm_spread reads 0.506. The gm holds within 15 %
  of its mean from 0 to 1.52 V.
* At fs, 85 C the PMOS pair leaves saturation below 0.055 V of input.
  The folding nodes sit at 0.243 V, set by VCN and the folding cascodes
  that the inverting stage shares, and the pair's VSG is only 0.309 V, so
  at IN = 0 its VSD is 0.066 V against a VDSAT of 0.106 V. The gm falls
  from 211 uS at 0.2 V to 176 uS at 0 V, and the spread reads 0.168.

Six changes of the follower's own bias and mirror devices were tried on
a copy of the core. Mirrors of W 800 um, L 0.5 um raised DL by 95 mV and
brought the spread at sf, -40 C to 0.120, but their leakage into FL with
DL at VDD took the Iq spread to 0.266 at ff_hot, and at fs, 85 C the loop
was lost. Mirrors of W 400 um and 600 um at shorter L, or twice the
area, gave 0.248 to 0.379. A wider NMOS tail lowered DL as much as it
raised VGS, and a narrower one mended fs, 85 C (0.137) but moved the
handover 30.6 mV off mid-supply at ss_hot. The NMOS pair's drain level is
the mirror's VSG, and the mirrors have no room to give at the hot
corners, so neither case has a mend within the present stage. Both stay
in signoff/pending for the input stage's redesign.

6.15 Follower supply current over the input level
-------------------------------------------------

With UNITY high the supply current rises with IN. Below the handover the
PMOS pair carries the tail. Above it the switch takes the tail to VSS
through the NMOS tail's diode, the NMOS pair draws the same current again
through the mirrors' inputs, and the mirrors' outputs feed it a third
time into FL and FR. iq now reads the inverting mode's current and then
the follower's in one run, with IN and the load's return moved together,
so that the load carries no current. At tt the follower adds 1.05 uA with
IN at VCM - 0.3 V, 25.5 uA at VCM and 59.4 uA at VCM + 0.3 V, against the
40 uA of the follower mode's budget (clean-clone CI run of commit
fabe8ac). The quiescent row is met at every level (261.0 uA at worst
against 400 uA), and the added current stays open for the input stage's
redesign.

6.16 Follower slew across the handover
--------------------------------------

With UNITY high a 1.2 V output step slews at 1.08 to 1.52 V/us rising and
1.29 to 1.74 V/us falling over the five corners, against 2.35 to 3.45 V/us
in the inverting mode. The follower's second pair of Miller capacitors
doubles the compensation for its feedback factor of 1, and the stage's
tail is the same, so the rate falls by more than half. The rising edge
also slows below 0.5 V/us for about 30 ns as OUT passes mid-supply and
then overshoots its final level by 23 mV (ss_cold) to 60 mV (ff_cold,
50 pF). There the tail moves from the PMOS pair, which feeds the folding
nodes directly, to the NMOS pair, whose current reaches them only through
the two mirrors. On the falling edge the tail moves the other way, onto
the direct path, and that edge shows neither. The figures are
from the slew and settle benches with UNITY high in a signoff sim run of
commit e0ef71b on the extracted core, whose settling records were read at
tt, ss_cold and ff_cold. The slew rows of the follower are printed for the
datasheet, model_slew keeps the 2 V/us of the inverting mode, and the
pause is left to the input stage's redesign.

6.17 Operating points of the model's loop fits
----------------------------------------------

Each level of the loop fits in model/fit/loop.inc and follow_loop.inc
needs its own operating point with the loop closed at DC, and the direct
Newton fails there at every corner. At the cold corners gmin stepping
fails too, and source stepping or, at some levels of ss_cold, the
transient fallback finds it, so the follower's fit takes 25 s at the hot
corners and 72 to 87 s when cold. Going straight to source stepping
(``.options noopiter gminsteps=0``) halved the time at ff_cold with
figures equal to five digits, but at ss_cold source stepping then failed at
more levels, and the transient fallback gave loop gains up to 8.6 % off and
uneven from level to level (0.1 to 0.36 V of input). The option was taken
out again, and the fits keep ngspice's default order. These figures come
from two signoff sim runs of the model bench on the tree that became
commit e0ef71b, one with the option and one without, and from ngspice
runs of the ff_cold decks in their run folders.

6.18 Follower input stage without mirrors
-----------------------------------------

The step at the handover is the difference between the stage's offsets
with the PMOS pair and with the NMOS pair carrying the tail. A device
counts in it only where its current or its weight differs between the two
sides. The table gives each device's share of the step's sigma, its
weight (the step's change for 1 mV on its threshold) times its own
threshold sigma from the kit's mismatch coefficients, from ``make
budget`` (the deck that scripts/step_budget.py writes from the core's
schematic) on the core of commit 3527242 and on that of commit 6f8b6d8.
Only the threshold term is counted, so the sums read a little above the
30-sample sigmas of follow_step.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Devices (each)
     - Before, mV
     - After, mV
   * - PMOS mirrors into FL and FR (XMDL, XMOL, XMDR, XMOR)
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
   * - PMOS loads XML1, XML2
     - 0.02
     - 0.16
   * - Folding sinks XMS1, XMS2
     - 0.00
     - 0.10
   * - PMOS load cascodes
     - 0.00
     - 0.04
   * - Load source resistors, six units
     - none
     - 0.03
   * - Sum
     - 1.149
     - 0.457

The NMOS pair's drains now fold straight into the load's nodes PL and PR,
and the four mirrors, their cascodes and their bias are gone. Above the
handover the PMOS pair no longer feeds FL and FR and the NMOS pair draws
its tail from the loads, so the folded branches would gain half the tail.
A copy of the switch's current at a sixteenth is taken from the sinks'
bias diode, which lowers the sinks by half of what the switch carries,
and the branches hold their current within 0.5 % at tt and 6 % at
ss_cold. The sinks and the loads now carry different currents on the two
sides, so both enter the step. The sinks run at W/L 10 and 360 um2, and
the loads have 1.24 kOhm source resistors. The pairs were enlarged to
1960 um2 (PMOS) and 1792 um2 (NMOS). The supply current added above the
handover is now one tail, the switch's current into the NMOS tail's
diode, instead of two.

Failures on the way, each found on the schematic at the corner given:

* Load resistors of 6.6 kOhm took the PMOS cascodes out of saturation at
  ff_hot (-77 mV in op) and the loads at ss_cold, because VDD - PG must
  hold the resistor's drop, the load's VDS and the cascode's VDS. The
  resistors were cut to 1.24 kOhm, and the VCP diode got a source
  resistor, which drops more at the high-resistance corners, where the
  loads run short, and less at the low ones, where the cascodes do. The
  headroom row's worst device is now the right cascode at ff_hot.
* Loads of W 200 um, L 2 um slowed the mirror at L1, and the follower's
  phase margin at the handover fell to 56.6 deg at ff_hot (63.1 deg with
  the first loads). Loads of W 140 um, L 1.4 um give 60.0 deg.
* Standard-VT loads, which match twice as well, put L1 a threshold lower,
  where the floating source below it runs short at ss_cold, and psrr_1k
  fell to 56.6 dB against 70 dB. The loads are LVT again (75.7 dB).
* The direct path of the NMOS pair left the follower's THD 2 to 5 dB
  worse than with the mirrors (-70.9 dB at ss_hot on the schematic
  against -73.1 dB). The error of OUT against IN shows the loop's
  time constant varying by 9 ns over the swing against 7 ns before,
  mostly a weaker NMOS side. A wider NMOS pair, W 160 um at L 11.2 um,
  balances the two sides at the hot corners (-72.0 dB at ss_hot, -71.9 dB
  at ff_hot). A stronger steering copy also lowered the THD, but only by
  raising the output pair's Iq by up to 45 % above the handover, so the
  copy keeps the size that holds the branch current.
* The kit's poly resistor of 23 um did not fit the row's depth, so each
  load resistor is three units of W 5.73 um, L 6 um in series.

On the extracted core (``signoff sim`` of follow_offset, follow_loop and
thd on the tree of commit 6f8b6d8) the step's sigma is 0.500 mV over the
30 samples at tt, the worst of the 90 mismatch samples of the follower's
THD is -66.15 dB (ss_hot, sample 11), the nominal follower THD is
-71.05 dB at worst (ff_hot, -72.38 dB before) and follow_pm is 57.58 deg
(61.76 deg before).

``make crossings`` on commit 6f8b6d8 repeats the crossing runs of 6.14 on
this stage. At sf, -40 C the NMOS pair now keeps its drains a load's drop
below VDD, and the gm spread is 0.056 against 0.506. At fs, 85 C the PMOS
pair still leaves saturation near IN = 0, since FL is where VCN sets it,
and the spread is 0.193 (0.168 before), with the gm within 15 % of its
mean from 0.021 V to VDD. The follower's THD there is -69.68 dB against
-70 dB (-72.2 dB before): with a slow NMOS the NMOS side of the handover
is weaker than the pair's width was balanced for at the five corners.
Both misses at fs, 85 C stay in signoff/pending.

In follow_op at ff_cold three inputs near 0.1 V and 0.25 V fell back to a
transient operating point in the clean-clone CI run of commit 13ff90c, and
each read the stage's gm about 5 % low, so one of them set the gm spread
there (0.1008, against 0.095 over the other points). The sweep's
iteration limit (itl2) is now 200, which leaves one such point (0.0974);
at 500 the sweep ran for more than ten minutes and was stopped.

The planted fault nmos_pair_summed_at_load described
the old stage's slip and is replaced by sink_steering_gate_on_vss, which
turns the steering copy off.

7 Sign-off time
===============

The costs below are CPU seconds of single-threaded ngspice runs, read from
the file times of each run folder in a clean-clone sign-off of commit
847d79f (``signoff run -j 6`` on each configuration in turn). That run took
7,600 s for citob (spec 6,452 s, faults 1,148 s), 305 s for
citob_schematic and 28 s for citob_core. The README gives the table of every
bench before and after.

7.1 Step caps of the long transients
------------------------------------

The THD transient ran 300 us with its step capped at 10 ns, so every run
took 30,008 points whatever the waveform asked for. The thd bench makes 41
such runs (210 s each, 8,597 s in all), the swing search up to six a corner
(3,001 s), and the model's THD fit one a corner. With a 100 ns cap the step
control takes about 3,000 points and shortens the step where the output
bends. Over the 13 runs of the thd bench at tt, ss_cold and ff_hot without
mismatch (both modes, 1.2 and 1.4 Vpp, 1.62 V), thd_db moved by 0.0045 dB at
most (ff_hot, -96.432 to -96.437 dB) and HD2 and HD3 by 0.025 dB at most,
against the 0.08 dB that is 1 % of the smallest THD margin (follow_thd at
ff_hot, -68.21 dB). A 50 ns cap gave the same figures within 0.0005 dB.
The three periods stay. Over two, the follower's THD at tt differs by
0.008 dB, and over 120 us by 0.4 dB, since it keeps settling over the
first 100 us.

The follower offset bench ramps IN over 5 ms with its step capped at 1 us,
5,000 points. Both nodes are straight ramps there, so the interpolated
crossings do not need them. With a 5 us cap the run takes a third of the
time, and at tt step_mv moved by 18 nV and offset_shift_mv by 1.6 uV,
against 6.4 uV for 1 % of its margin.

7.2 Clock edges
---------------

The six benches that run citob (system, pd, startup, wake, mode_change and
iq) took 20,935 s, 55 % of the whole. Their cost is set by the 10 MHz
clock. Each corner of the pulse source is a breakpoint, after which ngspice
cuts the step to a tenth of the gap to the next corner and then doubles it
back, so every edge costs about 20 accepted points and a few rejected ones
whether the circuit moves or not (iq at tt: 5,454 points for 12 us, 5.9
Newton iterations a point). Each iteration evaluates about 730
transistors, of which 601 are the fingers of the extracted core, and the
matrix load takes three quarters of the time. The clock is the same in power-down,
where only the clock gate switches.

The solver was the first change. ngspice here picks Sparse 1.3 unless told
otherwise. KLU solves the same equations. On iq and system at tt, pd at
ff_hot and wake at tt it gave the same figures within 0.02 %, and the
error of OUT at READY within 4 pV, in two thirds of the time (iq 90 s to
59 s). It is set for the whole citob configuration.
The noise decks still ask for the sparse solver, since KLU gives wrong
.noise results, and noise at tt reads 78.5796 uV with either.

Two changes to the clock itself were tried and dropped.

* A clock made from a sine through tanh, 0.8 ns from 10 % to 90 %, has no
  breakpoints and halved the accepted points of iq. The step control then
  stepped over the clock gate's switching with steps of about 2 ns. At
  ff_hot the power-down current fell from 0.305 to 0.207 uA, because the
  clock gate's switching current was no longer resolved. In the wake bench,
  where it ran together with the bypass below, d_cosim stopped with "time
  reversal in Icarus Shim VPI" after a rejected step.
* Device bypass (.options bypass=1) skips devices whose voltages have not
  moved, and made each iteration about twice as cheap. In the pd bench
  it let OUT drift by 2.2 mV in power-down against 0.066 mV (ff_hot), so
  the bench reported that OUT follows IN, and in the wake bench the error
  of OUT at READY rose from 0.0007 to 0.55 mV. With reltol 1e-5 the pd run
  was no faster than without bypass. Bypass is kept only where these
  tolerances cannot show (7.3).

A 100 kHz sine in the pd bench in place of the 10 kHz one would have cut
its run to 15 us, but OUT then moved by 0.417 mV against 0.066 mV through
the capacitive coupling, so the frequency stays. The same bench listed
ff_hot twice, once for ipd and once for pd_out_move at unity = 0, and the
row is now split by mode so that each mode's runs serve both rows.

7.3 Device bypass in the system bench
-------------------------------------

The system bench is the longest run (914 s a run, 1,514 s at ff_cold with
UNITY high), and its one row is the signed gain, held to +-1 %. With
bypass and KLU it took 321 s at tt against 545 s with KLU alone, and the
gain moved by 5.3e-6 at tt and 3.7e-6 at ff_cold, against 9.8e-5 for 1 %
of its margin. The THD that the bench also printed read -88.2 dB at tt and
-93.5 dB at ff_cold with bypass, against -95.8 and -98.4 dB without, so the
bypass does not resolve distortion under -90 dB. The bench now prints the
gain alone, and THD is the thd bench's.

7.4 Loop fit at ff_cold
-----------------------

The model fit at ff_cold took 1,238 s, of which 960 s was the loop fit's
sweep of 68 AC analyses. Each starts with a new operating point, and at
ff_cold the direct Newton, gmin and source stepping all fail there, so
ngspice falls back to a 10 us transient for each (about 14 s). The
planted fault that halves the PMOS bias reruns the fit at every corner, so
the same wait sets the length of the faults phase (1,148 s). Skipping the
failed stepping (optran 0 0 0) saved only a fifth, and neither reltol
1e-4 nor 1e-5 in place of 1e-6 let the direct Newton converge. The stb
bench's operating point at ff_cold also needs source stepping, so the
circuit, not the fit, is slow to converge there. Section 7.6 gives what
followed.

7.5 Result of the first changes
-------------------------------

In the CI run of commit 72c2fcb the benches of citob took 16,707 CPU
seconds against 37,837, the spec phase 2,197 s and the faults 547 s, and
``make test`` 2,748 s of wall time on 8 cores against 6,044 to 6,510 s.
The CI run of commit f3b2dd5, which changed only comments and records,
took 3,139 s (spec 2,525 s, faults 609 s) with the same figures. No
row moved by more than 1 % of its margin. The largest changes against the
run of commit 847d79f, each at the row's worst corner, were 0.010 dB on
the model's agreement (ff_cold, 1.601 to 1.591 dB, against 0.044 dB),
1.6 uV on the follower's offset shift (ff_hot, against 6.4 uV), 7.1e-6 on
the follower's gain (ff_hot, against 9.7e-5) and 0.0013 dB on THD (tt).
The offset sigma, the follower's step sigma, the phase and gain margins,
noise and the supply rejection did not move in the printed digits, and the
timing rows moved by 10 ps at most.

The aim of 1,200 s was still missed. The six benches with the clock were
three quarters of the CPU time that was left, and the loop fit at ss_cold
and ff_cold (550 to 610 s each) set the faults phase. Both spent their
time in the 601 finger instances of the core, five sixths of every
iteration's devices. Magic's own merge (ext2spice merge) gives 85 devices
but writes the fingers as a multiplier M, which the kit's mismatch model
does not see (it divides by the instance's own mult), and it names the
inner nets by position, where the benches probe them by name.

7.6 One instance a device
-------------------------

``make extracted`` now has signoff extract the core as before and
``scripts/merge_fingers.tcl`` write the fingers that share model, width,
length and all four nets as one instance of one finger's size, with the
multiplier m and the kit's mult both set to the number of fingers. The 26
dummies, whose four terminals sit on one net, are left out. The core
becomes 73 transistors and 6 passive devices, every parasitic capacitor
stays, and signoff matches the netlist against the schematic before each
run (it refuses one with a width changed, tried by hand).

A first form wrote each device with nf fingers of the whole width, as the
schematic does. At tt no row moved by 0.1 % of its margin, but at the
other corners up to 2.1 % of a row's margin moved (model_slew at
ss_cold 2.511 to 2.522 V/us, the model's THD agreement at ff_hot 1.528 to
1.599 dB), since the kit scales its corner shift of the threshold and its
drain resistance by the instance's width, and a narrow finger gets a
larger share. With m and mult every term but the mismatch sees one
finger, as before, and the mismatch term divides by the whole area.

Each finger drew its own mismatch before, where the device now draws one
value, so a sample of the same seed is a different circuit. Over 200
fixed-seed samples at tt the offset's sigma is 1.9874 mV with the fingers
and 1.9867 mV with the instances (offset bench, ``signoff sim --samples
200``), and over 100 samples the follower's step reads 1.082 mV with the
fingers and 1.105 mV with the instances (follow_offset).
The rows of 30 and 10 samples drew afresh: the offset's sigma went from
1.389 to 2.066 mV, which is within the spread of a 30-sample sigma about
1.99 mV (13 % is one standard error), the follower's step from 1.275 to
1.221 mV, the worst THD under mismatch from -82.37 to -82.33 dB and the
follower's from -60.57 to -60.95 dB.

The merged netlist changed the path of the operating point. The
follower's loop bench at ff_cold no longer converged by source stepping
at its two lowest inputs, and ngspice took the end of its 10 us transient,
which was not settled: the crossover at 0.2 V read 2.28 against
2.40 MHz, and follow_ugf_spread 0.136 against 0.100. A longer transient
(100 us and 1 ms) gave 2.29 and 2.35 MHz. The loop fixture now puts
1 TOhm from every node to ground (``.options rshunt=1e12``), and source
stepping then finishes at every input and corner of follow_loop. The
model's fit still falls back to the transient in 10 of its loop analyses
at ss_cold and once in its DC fit at ff_cold, against 69 loop analyses at
each cold corner before. The benches of THD,
swing and settling, which fell back at the cold corners with the fingers,
now converge directly.

7.7 Result
----------

The CI run of commit c3fc467 took 646 s for ``make test`` on 8 cores: the
spec phase of citob 550 s and its faults 83 s, beside citob_schematic
(511 s) and citob_core. The benches of citob took 4,162 CPU seconds. Every
row kept its limit, corners and samples, and the five planted faults (two
of citob, one of citob_core and two of citob_schematic) were caught.

The table below compares the rows of citob at the corner where each moved
most, between a spec run with the fingers (``signoff run --only spec``
on a clean clone of commit beb8a8d) and the CI run of commit c3fc467 with
the loop benches of commit cd8c4e8. Each change is under 1 % of its row's
margin. The rows of samples are given above.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Fingers
     - One instance a device
     - Share of margin
   * - follow_ugf_spread
     - ff_cold
     - 0.09962
     - 0.10004
     - 0.8 %
   * - follow_gm
     - ss_cold
     - 15.516 dB
     - 15.488 dB
     - 0.5 %
   * - pd_out_move
     - ff_cold
     - 0.0228 mV
     - 0.0265 mV
     - 0.4 %
   * - model
     - ss_cold
     - 0.684 dB
     - 0.671 dB
     - 0.3 %
   * - function
     - ss_hot
     - -0.999799
     - -0.999811
     - 0.1 %

Every other row moved by less than 0.1 % of its margin, and at tt the
largest change was 0.07 % (the follower's gain, 0.999923 to 0.999929). The six benches with the clock are still four fifths of the
CPU time, and the system bench at ff_cold with UNITY high sets the
longest run (185 s).
