# CITOB

CITOB is a class-AB analog pad driver for SKY130 mixed-signal chips. It is an
inverting amplifier of gain -1 that takes an on-chip signal about mid-supply off
the die, at 1.2 Vpp into 10 kOhm in parallel with 20 pF, with THD of -60 dB or
better. It powers down below 1 uA, and a SystemVerilog sequencer wakes it in a
fixed number of clock cycles and raises READY once the output is valid.
With UNITY high the same pins make a unity-gain follower of IN, with a
rail-to-rail input stage of its own. A real-number SystemVerilog model of
both modes with the sequencer, fitted at each corner from the transistors,
runs the long amplitude sweeps and spectra.

The amplifier is a folded cascode with a pfet_01v8_lvt input pair, a cascoded
PMOS load and a common-source output pair. A floating complementary pair in the
right folded branch level-shifts both output gate drives and holds the
quiescent current in a translinear loop with two diode stacks.

The follower has its own complementary input pair (pfet_01v8_lvt and
nfet_01v8_lvt), with gates on IN and on the pad node OUT. A current switch
with its gate on VCM hands the tail from the PMOS pair to the NMOS pair at
mid-supply, where the sine crosses it at its steepest. The NMOS pair's
drains fold straight into the PMOS load's nodes, and a copy of the switch's
current lowers the folding sinks as the tail moves over, so every branch
keeps its current at any split. UNITY selects
which stage has its tail and switches in a second pair of Miller capacitors
for the feedback factor of 1. No switch stands in a signal path.

The core is drawn by one Magic script from the kit's device generators, in
two device rows that face one routing channel, 1054.0 um by 51.0 um (54,647 um2 as signoff reports it) in all. The follower's
stage takes the left end. Its PMOS pair is an ABBA array with dummies and
shares one well with the current switch beside it, its NMOS pair is a second
ABBA array, and the load resistors sit above the loads as interleaved
units. The inverting input pair is an ABBA
array with a dummy at each end, and the floating NMOS pair and its
left-branch copy form another ABBA group. Each translinear stack sits beside
the output device that it copies, and the four Miller capacitors and the
nulling resistors close the rows beside the output pair.

![citob_core layout](doc/citob_core_layout.png)

```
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
```

The top cell citob has these pins. Logic levels are in the VDD domain.

| Pin | Type | Function |
|-----|------|----------|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| IN | input | signal about VCM |
| OUT | output | pad output, high impedance in power-down |
| VCM | input | half-supply reference, drives MOS gates only |
| IREF | input | 10 uA reference current |
| CLK | input | 10 MHz sequencer clock |
| PD | input | power-down, active high, asynchronous |
| UNITY | input | low for the inverting amplifier of gain -1, high for the unity-gain follower; synchronised to CLK |
| READY | output | high once OUT is valid, with VDD in range, after a wake-up or a change of UNITY |

## 1 Results

All figures below come from the clean-clone CI run of commit 13ff90c,
whose `make test` runs `signoff run` on each configuration in `signoff/`.
`citob`, `citob_core` and `citob_schematic` ended `SIGNOFF PASS`.
`make test` took 1,181 s of wall time on 8 cores, and CI ended with exit 0.
Its longest run was pd at ff_hot with UNITY low, 483 s from its run
folder's file times. Other simulations ran on the same machine during
part of that run.
Each figure is the worst over the corners that its row names (tt, ss_cold,
ss_hot, ff_cold, ff_hot), and the corner column says where it fell. In
`signoff/citob.toml` every bench simulates citob_core as extracted from its
layout (capacitance only), with the other blocks as schematics. The rows in
`signoff/citob_schematic.toml` read device quantities, so they run on the
schematic. The datasheet (`doc/datasheet.rst`) gives both modes' figures
from this run with their conditions, and the design review gives the
inverting mode's rows before and after the follower stage was added.

The specification's rows, all in the inverting mode (UNITY low):

| Row | Limit | Netlist | Worst | Corner | Status |
|-----|-------|---------|-------|--------|--------|
| THD, 10 kHz, 1.2 Vpp, 10 kOhm, 20 pF | -60 dB max | extracted core | -83.71 dB | ss_cold | met |
| Output noise, 100 Hz to 1 MHz | 150 uV max | extracted core | 67.69 uV | ss_hot | met |
| Phase margin, 10 kOhm, 50 pF | 55 deg min | extracted core | 59.88 deg | ff_cold | met |
| Gain margin, 10 kOhm, 50 pF | 10 dB min | extracted core | 14.26 dB | ff_cold | met |
| Offset sigma, untrimmed | 4 mV max | extracted core | 1.514 mV | tt, sigma of 30 samples | met |
| Quiescent supply current | 400 uA max | extracted core | 204.6 uA | tt | met |
| Power-down supply current, whole IP, sequencer as kit cells | 1 uA max | extracted core | 0.05159 uA | ff_hot | met |
| Wake-up, PD release to READY, OUT settled | 10 us max | extracted core | 7.152 us | ss_cold | met |
| Start-up from zero supply, VDD ramped from 0 V in 10 us, READY timed from the ramp's end (PD low) or PD's release (PD high) | 10 us max | extracted core | 7.152 us | ss_cold, PD high | met |
| Signed gain, sequencer in d_cosim, typical | -1.01 to -0.99 | extracted core | -0.9998 | tt | met |
| Signed gain, sequencer in d_cosim | -1.01 to -0.99 | extracted core | -0.9998 | ff_hot | met |
| Model THD against the transistors, 1.2 Vpp | 6 dB max | model, extracted core | 1.831 dB | tt | met |
| Sequencer bench around the model, failed checks | 0 max | RTL and model | 0 | | met |
| Sequencer reset test in Icarus, unknown outputs | 0 max | RTL | 0 | | met |
| Stock flow, setup slack, slow and fast, 5% derate | 0 ns min | routed sequencer | 77.87 ns | | met |
| Stock flow, hold slack | 0 ns min | routed sequencer | 0.145 ns | | met |
| Stock flow, routing and DRC violations | 0 max | routed sequencer | 0 | | met |
| THD at 1.2 Vpp, typical (stretch) | -72 dB max | extracted core | -94.50 dB | tt | met |
| THD at 1.4 Vpp (stretch) | -60 dB max | extracted core | -76.29 dB | ss_hot | met |
| Core area (reported) | none | layout | 54,647 um2 |  | printed |

The project's rows of the inverting mode:

| Row | Limit | Netlist | Worst | Corner | Status |
|-----|-------|---------|-------|--------|--------|
| THD under mismatch, 1.2 Vpp, 10 samples | -60 dB max | extracted core | -82.86 dB | ss_cold, sample 4 | met |
| THD, fast and hot at 1.62 V | -60 dB max | extracted core | -88.03 dB | ff_hot, 1.62 V | met |
| OUT error at and after READY | 1 mV max | extracted core | 0.001575 mV | ss_cold | met |
| OUT move during wake | 550 mV min | extracted core | 597.5 mV | ff_hot | met |
| Sequencer outputs high under reset | 0 max | RTL | 0 | | met |
| Slew between 20% and 80% of a 1.2 V step, model fit | 2 V/us min | extracted core | 2.555 V/us | ss_cold | met |
| Supply rejection at 1 kHz | 70 dB min | extracted core | 73.64 dB | ss_hot | met |
| Sequencer leakage, PD high, Liberty (cross-check) | none | routed sequencer | 0.5486 uA | ff, 100 C, 1.95 V | printed |
| Running clock's share of the power-down current (stretch) | none | kit cells | 0.8129 nA | ff_hot | printed |
| Headroom, least VDS - VDSAT | 0 mV min | schematic | 45.24 mV | ff_hot | met |
| Headroom, fast and hot at 1.62 V | 0 mV min | schematic | 33.67 mV | ff_hot, 1.62 V | met |
| Output pair Iq under mismatch, sigma over mean | 0.15 max | schematic | 0.07328 | tt, sigma/mean of 30 samples | met |
| Noise of the folding sinks | 95 uV max | schematic | 48.07 uV | ss_hot | met |
| Floating branch current in power-down | 10 nA max | schematic | 0.09477 nA | ff_hot | met |
| Core supply current, unity follower, bias from citob_bias | 40 to 300 uA | extracted core | 135.9 to 206.2 uA | ss_cold, ff_hot | met |

The project's rows of the follower mode (UNITY high) and of the mode change:

| Row | Limit | Netlist | Worst | Corner | Status |
|-----|-------|---------|-------|--------|--------|
| THD, 10 kHz, 1.2 Vpp, 10 kOhm, 20 pF | -70 dB max | extracted core | -71.05 dB | ff_hot | met |
| THD at 20 kHz (stretch) | none | extracted core | -65.06 dB | ff_hot | printed |
| THD under mismatch, 1.2 Vpp, 30 samples at ss_cold, ss_hot and ff_hot | -60 dB max | extracted core | -66.15 dB | ss_hot, sample 11 | met |
| THD at 1.4 Vpp (stretch) | none | extracted core | -70.75 dB | ss_hot | printed |
| Offset step between the pairs, sigma of 30 samples | 0.7 mV max | extracted core | 0.500 mV | tt, sigma of 30 samples | met |
| Offset shift, inputs 0.2 V to VDD - 0.2 V | 1 mV max | extracted core | 0.3061 mV | ff_hot | met |
| Phase margin, 10 kOhm, 50 pF, worst of nine inputs | 55 deg min | extracted core | 57.58 deg | ff_hot | met |
| Gain margin, 10 kOhm, 50 pF, worst of nine inputs | 10 dB min | extracted core | 12.17 dB | ff_hot | met |
| Loop crossover spread over nine inputs | 0.15 max | extracted core | 0.1045 | ff_hot | met |
| Input-stage gm spread, inputs 0 to VDD | 0.15 max | schematic | 0.1008 | ff_cold | met |
| Input-stage gm spread against its aim of 0.05 (stretch) | none | schematic | 0.1008 | ff_cold | printed, aim not met |
| Input range with the stage's gm within 15 % of its mean (stretch) | none | schematic | 0 V to VDD | every corner | printed |
| Handover, from mid-supply (stretch) | none | schematic | 7.7 to 25.4 mV | ff_cold, ss_hot | printed |
| Output pair Iq spread, inputs 0 to VDD | 0.15 max | schematic | 0.04343 | ss_cold | met |
| Signed gain, sequencer in d_cosim | 0.99 to 1.01 | extracted core | 0.9997 | ff_hot | met |
| Quiescent supply current, IN at VCM - 0.3 V, VCM and VCM + 0.3 V | 400 uA max | extracted core | 234.3 uA | tt, VCM + 0.3 V | met |
| Supply current added to the inverting mode's | 40 uA max | extracted core | 29.75 uA | tt, VCM + 0.3 V | met |
| Power-down supply current, entered from the awake follower, whole IP | 1 uA max | extracted core | 0.04848 uA | ff_hot | met |
| Follower stage's share of the power-down current (stretch) | none | schematic | 0.3829 nA | ff_hot | printed |
| OUT move in power-down, sine on IN, both modes | 1 mV max | extracted core | 0.0896 mV | ff_hot, UNITY low | met |
| Supply rejection at 1 kHz (stretch) | none | extracted core | 71.59 dB | ss_hot | printed |
| UNITY change to READY low, clock edges | 2 max | extracted core | 2 cycles | every corner | met |
| OUT error at and after READY, mode change, 0.6 V and 1.2 V moves | 1 mV max | extracted core | 0.08666 mV | ss_hot, 1.2 V move | met |
| UNITY change to READY high | 10 us max | extracted core | 3.192 us | ss_cold | met |
| OUT move between the modes' levels | 500 mV min | extracted core | 599 and 1198 mV | ff_hot | met |

The rows below were added with the model's follower mode and the
datasheet's follower table.

| Row | Limit | Netlist | Worst | Corner | Status |
|-----|-------|---------|-------|--------|--------|
| Model THD against the transistors, follower, 1.2 Vpp | 6 dB max | model, extracted core | 2.591 dB | ss_cold | met |
| Slew rate, rising, 20% to 80% of a 1.2 V step (stretch) | none | extracted core | 0.9661 V/us | ss_cold | printed |
| Slew rate, falling (stretch) | none | extracted core | 1.312 V/us | ss_cold | printed |
| Settling to 0.1% of a rising 1.2 V step, 20 pF (stretch) | none | extracted core | 1361.9 ns | ss_cold | printed |
| Settling to 0.1% of a rising 1.2 V step, 50 pF (stretch) | none | extracted core | 1437.9 ns | ss_hot | printed |
| Output noise, 100 Hz to 1 MHz (stretch) | none | extracted core | 27.90 uV | ss_hot | printed |
| Offset at VCM, nominal (stretch) | none | extracted core | -0.02138 mV | ff_hot | printed |
| Offset at VCM, sigma of 30 samples (stretch) | none | extracted core | 0.6298 mV | tt, sigma of 30 samples | printed |
| Quiescent supply current, IN at VCM (stretch) | none | extracted core | 253.7 uA | ff_hot | printed |

Every row is met. `signoff/pending` holds one item of the project's own,
which CI prints: at the skewed crossing fs, 85 C, 1.62 V the follower's gm
spread is 0.193 against 0.15 and its THD -69.68 dB against -70 dB (`make
crossings` on commit 6f8b6d8, design notes 6.18). At sf, -40 C the spread
is now 0.056.

The power-down current is the whole IP's. The pd bench simulates the
sequencer as the sky130_fd_sc_hd cells that Yosys maps it onto, wakes the
IP in its mode and raises PD after READY. The clock stops at its first gate
in power-down, and the clock_share bench gives the current that it adds
while it runs. The output's isolation is judged at every corner by pd_out,
with the sequencer in d_cosim (design notes 6.13).

The datasheet rows of `signoff/citob.toml` (PSRR at 100 kHz, slew rate,
settling, swing at -60 dB THD, unity-gain frequency and bandwidth) are
stretch rows with no bound, printed at every corner. Five planted faults,
three in circuits, one in the layout and one in the logic, are each caught by their
row, as the design review lists. `signoff/citob_core.toml` also finds no DRC
error in the kit's KLayout deck or in Magic's rules, and an LVS match of 74
devices and 17 ports. The core is 1054.0 um by 51.0 um (54,647 um2 as signoff reports it). The
crossings of process, supply, temperature and passives, with their figures,
are in the design review.

## 2 Sign-off time

`make test` took 1,181 s of wall time on 8 cores in the clean-clone CI run
of commit 13ff90c, with other simulations on the machine during part of it
(spec of citob 977 s, its faults 185 s, citob_schematic 257 s of rows and
255 s of faults, longest run pd at ff_hot with UNITY low, 483 s). The run
of commit fabe8ac took 800 s, against 831 s in that of commit 333daaa, 646 s in that of commit c3fc467, 2,748 and
3,139 s in those of commits 72c2fcb and f3b2dd5, and 6,044 and 6,510 s in
those of commits 847d79f and 77032f9. The three configurations run side by
side. In the run of 333daaa the spec phase of `signoff/citob.toml` took
725 s and its faults 88 s, while `citob_schematic` (315 s of rows and
295 s of faults) and `citob_core` ran beside them. Its longest single run
was the system bench at ff_cold with UNITY high, 209 s. In the run of
fabe8ac the spec phase of citob took 710 s and its faults 71 s, and
citob_schematic took 267 s of rows and 246 s of faults. Its longest run
was pd at ff_hot with UNITY low, 396 s, which simulates the sequencer as
kit cells, and it started first, since signoff starts runs in the order
of the rows.

The run of fabe8ac changed these benches: pd made 2 runs at ff_hot for
743 s with the sequencer as kit cells (10 runs and 1,236 s in the run of
333daaa), pd_out 10 runs for 227 s, clock_share 1 run for 1 s, thd 126
runs for 623 s with the follower's 30 mismatch samples at three corners,
and iq 4 runs for 110 s at three input levels. The other clocked benches
made the same runs as in 333daaa: system 1,474 s, mode_change 682 s,
startup 434 s and wake 403 s.

The follower's rows of the model and the datasheet add runs that were
timed outside CI, in `signoff sim` runs of the tree of commit e0ef71b
beside other work: the model bench grows from 38 to 52 CPU s a corner to
59 to 220 CPU s (most of it the follower's loop fit, whose operating
points fall back to source stepping when cold, design notes 6.17), and
the follower's datasheet rows add 5 slew runs (21 CPU s), 5 settle runs
(45 CPU s), 5 noise runs (4 CPU s) and 4 iq runs (144 CPU s). The
follower's offset sigma shares the 30 samples of follow_step.

The table below gives the cost of each bench of `signoff/citob.toml` in
four runs: a clean-clone run of commit 847d79f with `signoff run -j 6` on
each configuration in turn (spec 6,452 s, faults 1,148 s), and the CI runs
of commits 72c2fcb (the changes of design notes sections 7.1 to 7.3),
c3fc467 (the merged fingers of section 7.6) and 333daaa (the follower's
rows of design notes 6.11 and 6.12). A run's cost is the time from the
first to the last file written in its run folder, which is its CPU time,
since every ngspice run has one thread. The first three runs have the same
runs and rows, but for the pd bench, which made 11 runs in the first. The
run of 333daaa adds 25 thd runs (the follower at 20 kHz, and its mismatch
samples at ss_hot and ff_hot) and 5 mode_change runs (the 1.2 V move), and
its pd runs wake the IP before power-down. The Runs column and the last
two columns are those of 333daaa, whose CPU times also carry the load of
the other two configurations running beside it: system made the same runs
as in c3fc467 and cost 14 % more.

| Bench | Runs | CPU s 847d79f | CPU s 72c2fcb | CPU s c3fc467 | CPU s 333daaa | CPU s a run | Share |
|-------|-----:|-----:|-----:|-----:|-----:|-----:|-----:|
| system | 10 | 9,142 | 3,988 | 1,249 | 1,422 | 142.2 | 26.3 % |
| thd | 66 | 8,597 | 1,039 | 192 | 376 | 5.7 | 6.9 % |
| pd | 10 | 6,323 | 3,951 | 911 | 1,236 | 123.6 | 22.8 % |
| model | 5 | 3,290 | 1,729 | 254 | 258 | 51.6 | 4.8 % |
| swing | 5 | 3,001 | 375 | 79 | 78 | 15.5 | 1.4 % |
| startup | 10 | 1,850 | 1,613 | 345 | 380 | 38.0 | 7.0 % |
| wake | 5 | 1,759 | 1,529 | 353 | 408 | 81.7 | 7.5 % |
| mode_change | 10 | 1,650 | 1,173 | 345 | 752 | 75.2 | 13.9 % |
| follow_offset | 35 | 880 | 219 | 62 | 104 | 3.0 | 1.9 % |
| settle | 5 | 338 | 225 | 52 | 54 | 10.9 | 1.0 % |
| follow_loop | 5 | 287 | 172 | 77 | 70 | 13.9 | 1.3 % |
| slew | 5 | 220 | 142 | 29 | 31 | 6.2 | 0.6 % |
| iq | 2 | 212 | 186 | 41 | 46 | 23.2 | 0.9 % |
| offset | 30 | 72 | 119 | 35 | 36 | 1.2 | 0.7 % |
| flow | 1 | 61 | 58 | 94 | 112 | 112.1 | 2.1 % |
| ugf | 5 | 45 | 28 | 8 | 7.6 | 1.5 | 0.1 % |
| psrr | 10 | 42 | 32 | 10 | 9.0 | 0.9 | 0.2 % |
| stb | 5 | 38 | 52 | 14 | 16 | 3.1 | 0.3 % |
| noise | 5 | 28 | 75 | 13 | 15 | 3.1 | 0.3 % |
| seq | 1 | 0.3 | 0.2 | 1 | 0.6 | 0.6 | 0.0 % |
| all | 230 | 37,837 | 16,707 | 4,162 | 5,413 | | 100 % |

## 3 Use

Three commands do all the set-up and checking. `make sim` builds the
sequencer for d_cosim and the core's layout and extracted netlist, and runs
the system bench at the typical corner in both modes, printing its figures.
On a fresh clone of commit cd8c4e8 it took 103 s of wall time on 8 cores,
against 330 s on one of commit 72c2fcb. `make layout` runs
the Magic script of the core and writes its cells and GDS into
`build/layout/`, and `make extracted` has signoff extract it and writes
the netlist that the benches of `signoff/citob.toml` simulate, with the
fingers of each device as one instance. `make rtl` also maps the sequencer
onto sky130_fd_sc_hd cells with Yosys and writes it as SPICE with OpenROAD,
for the pd bench. `make test` builds the sequencer and
the layout from source and runs the whole sign-off on every configuration,
as CI does through `.ci/run`, after `make check` has run the known-answer
tests of the THD and settling measurement and of the finger merge.

Five more targets are too long for CI, and each writes what it made.
`make sweep` fits the model at every corner and records THD from 0.1 to
1.6 Vpp in both modes in `doc/records/sweep.txt`, with the transistors at
1.2 and 1.4 Vpp, and with the follower's model also run with its tables
bridged across the handover. `make spectrum` records 64 coherent periods at
1.2 Vpp in both modes in `doc/records/spectrum.txt`. `make curves` writes
the data of the datasheet's curves (loop gain, noise density, wake, the
follower's input stage and offset against IN, and a mode change) and draws
them with gnuplot, together with both modes' sweeps from
`doc/records/sweep.txt`, and `make picture` redraws the layout
picture `doc/citob_core_layout.png` from the built GDS. `make crossings`
runs the follower's shortest benches at sf and fs with 1.62 V, at -40 C and
85 C, and records them in `doc/records/crossings.txt`.

The project needs these tools on the path:

| Tool | Use |
|------|-----|
| `signoff` | The project's sign-off. It runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Circuit simulation, with d_cosim and Icarus for the sequencer, or the sequencer as kit cells in the pd bench |
| Icarus Verilog | Compiles `rtl/` for d_cosim |
| Magic | Draws the core from the kit's device generators, and extracts it for signoff |
| Netgen, KLayout | LVS and DRC inside signoff; KLayout's Python module also draws the layout picture |
| SKY130A under `$PDK_ROOT` | Device models and sky130_fd_sc_hd cells |
| OpenROAD, Yosys, the flow scripts under `$FLOW_HOME` | The stock flow of the sequencer on sky130hd, and its kit-cell SPICE netlist |
| tclsh and tcllib | The model fit, the measurement, the sequencer bench and the flow script |
| gnuplot | The datasheet's curves (`make curves`, not CI); the Debian package gnuplot-nox |

## 4 Files

| Path | Contents |
|------|----------|
| `circuits/` | Hand-written SPICE, one block a file: citob_bias, citob_core, citob_fb and citob_por (the leaf cells), citob_analog and citob with its clock gate (the levels above), and citob_seq_cosim, the sequencer's d_cosim view |
| `rtl/` | citob_seq and its d_cosim wrapper |
| `model/` | The real-number model `citob_model.sv`, its sine testbench, the fit script `fit.tcl` with its decks in `model/fit/`, and `sweep.tcl` for the amplitude sweep and long spectra |
| `benches/` | One ngspice testbench for each figure, run by `signoff`, and the supplies, enables and load that the citob_analog benches share (analog_supplies.inc, analog_fixture.inc), with the output step that the slew bench and the model's slew fit share (slew_step.inc) and the sources of the two power-down benches (pd_fixture.inc); `seq.tcl` with the sequencer's testbenches in `benches/seq/` |
| `benches/char/`, `benches/curves/`, `benches/crossings/` | Characterisation decks of citob_por and citob_fb, the decks that write the datasheet's curve data, run by hand or by `make curves`, and the crossing corners of `make crossings` |
| `scripts/` | `measure.tcl`, the THD and settling measurement of waveform records; `merge_fingers.tcl`, which writes the extracted core's fingers as one instance a device; `seq_synth.tcl` and `seq_netlist.tcl`, which map the sequencer onto kit cells and write it as SPICE |
| `flow/` | The stock OpenROAD flow of citob_seq on sky130hd: script, timing session, configuration and constraints |
| `layout/` | citob_core.tcl, the Magic script that places and wires the core, and rows.tcl, the row-placing procedures that it sources |
| `signoff/` | citob.toml (the locked rows, on the extracted core), citob_core.toml (DRC, LVS and one row of the drawn core), citob_schematic.toml (rows on device quantities), the locked limits and the pending list |
| `tests/` | `measure_test.tcl` and `merge_test.tcl` with their cases in `tests/cases/` (the records written by `make_cases.tcl` there); planted faults in `tests/faults/`, each a patch that the sign-off applies to a copy |
| `doc/` | Datasheet, design review, design notes, the records of `make sweep`, `make spectrum` and `make crossings` in `doc/records/` and the three recorded attempts on follow_step in `doc/records/follow_step/`, and the generated pictures with their scripts (`doc/curves/*.gp`, `doc/citob_core_layout.py`) |
