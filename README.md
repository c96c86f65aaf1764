# CITOB

CITOB is a class-AB analog pad driver for SKY130 mixed-signal chips. It is an
inverting amplifier of gain -1 that takes an on-chip signal about mid-supply off
the die, at 1.2 Vpp into 10 kOhm in parallel with 20 pF, with THD of -60 dB or
better. It powers down below 1 uA, and a SystemVerilog sequencer wakes it in a
fixed number of clock cycles and raises READY once the output is valid.
With UNITY high the same pins make a unity-gain follower of IN, with a
rail-to-rail input stage of its own.

The amplifier is a folded cascode with a pfet_01v8_lvt input pair, a cascoded
PMOS load and a common-source output pair. A floating complementary pair in the
right folded branch level-shifts both output gate drives and holds the
quiescent current in a translinear loop with two diode stacks.

The follower has its own complementary input pair (pfet_01v8_lvt and
nfet_01v8_lvt), with gates on IN and on the pad node OUT. A current switch
hands the tail from the PMOS pair to the NMOS pair near mid-supply, and two
wide-swing cascoded PMOS mirrors fold the NMOS pair's currents into the same
folding nodes, so every branch keeps its current at any split. UNITY selects
which stage has its tail and switches in a second pair of Miller capacitors
for the feedback factor of 1. No switch stands in a signal path.

The core is drawn by one Magic script from the kit's device generators, in
two device rows that face one routing channel, 846.6 um by 48.2 um (40,808 um2) in all. The follower's
stage takes the left end. Its PMOS pair is an ABBA array with dummies and
shares one well with the current switch beside it, its NMOS pair is a second
ABBA array, and the two PMOS mirrors sit side by side in one common-centroid
group with their cascodes below them. The inverting input pair is an ABBA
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

   IREF  ---> citob_bias  (VBP VCP VCN VBN, VSW)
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
| READY | output | high once OUT is valid after a wake-up or a change of UNITY |

## 1 Results

The table below is the inverting amplifier as signed off before the
follower stage. The follower's rows, the inverting mode's phase margin at
every corner after this step, PSRR, power-down and the mode change, read
from the CI run of commit 2a0cd34 on the extracted core, are in section 8
of the design review. One row is open there, follow_step, listed with its
reason in `signoff/pending`.

All figures below come from one `make test` run of commit 4cbe8fc, which
runs `signoff run` on each configuration in `signoff/`. Each of the three
configurations ended `SIGNOFF PASS`, and `signoff/pending` is empty. A
clean-clone CI run of commit 04d8936 (the same circuits, benches and
configurations, with the datasheet added) printed the same figures in every
row, ended each configuration with `SIGNOFF PASS`, and took 1127 s of wall
time in `make test` on 8 cores. Its longest bench was system at ff_cold,
about 8.4 minutes from its run folder's file times.
Each figure is the worst over the corners that its row names (tt, ss_cold,
ss_hot, ff_cold, ff_hot). In `signoff/citob.toml` every bench simulates
citob_core as extracted from its layout (capacitance only), with the other
blocks as schematics. The rows in `signoff/citob_schematic.toml` read device
quantities, so they run on the schematic. The datasheet (`doc/datasheet.rst`)
gives least, typical and greatest values of every figure.

The specification's rows and the project's rows of `signoff/citob.toml` are
these.

| Row | Limit | Worst | Corner | Netlist | Status |
|-----|-------|-------|--------|---------|--------|
| THD, 10 kHz, 1.2 Vpp, 10 kOhm, 20 pF | -60 dB max | -83.9 dB | ss_cold | extracted core | met |
| Output noise, 100 Hz to 1 MHz | 150 uV max | 86.1 uV | ss_hot | extracted core | met |
| Phase margin, 10 kOhm, 50 pF | 55 deg min | 60.7 deg | ff_hot | extracted core | met |
| Gain margin, 10 kOhm, 50 pF | 10 dB min | 17.4 dB | ff_cold | extracted core | met |
| Offset sigma, untrimmed | 4 mV max | 2.30 mV | tt, 30 samples | extracted core | met |
| Quiescent supply current | 400 uA max | 201 uA | tt | extracted core | met |
| Power-down supply current | 1 uA max | 0.23 uA | ff_hot | extracted core | met |
| Wake-up, PD release to READY, OUT settled | 10 us max | 7.15 us | ss_cold | extracted core | met |
| Start-up from zero supply, PD low and high | 10 us max | 7.15 us | ss_cold, PD high | extracted core | met |
| Signed gain, sequencer in d_cosim | -1.01 to -0.99 | -0.9998 | ff_hot | extracted core | met |
| Model THD against the transistors, 1.2 Vpp | 6 dB max | 1.72 dB | ff_cold | model, extracted core | met |
| Sequencer bench around the model | 0 failures | 0 of 3,799 checks | | RTL and model | met |
| Sequencer reset test in Icarus | 0 unknown outputs | 0 of 4,800 samples | | RTL | met |
| Stock flow, setup slack, slow and fast, 5% derate | 0 ns min | 77.653 ns | | routed sequencer | met |
| Stock flow, hold slack | 0 ns min | 0.159 ns | | routed sequencer | met |
| Stock flow, routing and DRC violations | 0 max | 0 | | routed sequencer | met |
| Sequencer outputs high under reset | 0 max | 0 | | RTL | met |
| Steepest rising edge, model fit | 2 V/us min | 2.66 V/us | ss_cold | extracted core | met |
| THD under mismatch, 1.2 Vpp | -60 dB max | -83.2 dB | ss_cold, 10 samples | extracted core | met |
| THD, fast and hot at 1.62 V | -60 dB max | -90.8 dB | ff_hot at 1.62 V | extracted core | met |
| OUT error at and after READY | 1 mV max | 0.002 mV | ss_hot | extracted core | met |
| OUT move during wake | 550 mV min | 597.2 mV | ff_hot | extracted core | met |
| THD at 1.2 Vpp, typical (stretch) | -72 dB max | -96.2 dB | tt | extracted core | met |
| THD at 1.4 Vpp (stretch) | -60 dB max | -75.8 dB | ss_hot | extracted core | met |
| Sequencer leakage, PD high (reported) | none | 0.47 uA | ff 100 C 1.95 V Liberty | routed sequencer | reported |
| Core area (reported) | none | 12,857 um2 | | layout, 277 um by 46 um | reported |

The datasheet rows of `signoff/citob.toml` (PSRR, slew rate, settling,
swing at -60 dB THD, unity-gain frequency and bandwidth) are stretch rows
with no bound, printed at every corner. Four planted faults, two in
circuits, one in the layout and one in the logic, are each caught by their
row, as the design review lists.

The same run gave these rows of the other two configurations.

| Row | Limit | Worst | Corner | Netlist | Status |
|-----|-------|-------|--------|---------|--------|
| Headroom, least VDS - VDSAT | 0 mV min | 43.5 mV | ss_cold | schematic | met |
| Headroom, fast and hot at 1.62 V | 0 mV min | 42.3 mV | ff_hot at 1.62 V | schematic | met |
| Output pair Iq under mismatch, sigma over mean | 0.15 max | 0.054 | tt, 30 samples | schematic | met |
| Noise of the folding sinks | 95 uV max | 71.9 uV | ss_hot | schematic | met |
| Floating branch current in power-down | 10 nA max | 0.09 nA | ff_hot | schematic | met |
| Core supply current, unity follower | 40 to 300 uA | 131.5 to 205.6 uA | ss_cold, ff_hot | extracted core | met |

`signoff/citob_core.toml` also finds no DRC error in the kit's KLayout deck or
in Magic's rules, and an LVS match of 42 devices and 13 ports. The crossings
of process, supply, temperature and passives, with their figures, are in the
design review.

## 2 Use

Three commands do all the set-up and checking. `make sim` builds the
sequencer for d_cosim and runs the system bench at the typical corner,
printing its figures. `make layout` runs the Magic script of the core and
writes its cells and GDS into `build/layout/`, from which signoff extracts
the netlist that the benches simulate. `make test` builds the sequencer and
the layout from source and runs the whole sign-off on every configuration,
as CI does through `.ci/run`, after `make check` has run the known-answer
tests of the THD and settling measurement.

Four more targets are too long for CI, and each writes what it made.
`make sweep` fits the model at every corner and records THD from 0.1 to
1.6 Vpp in `doc/records/sweep.txt`, with the transistors at 1.2 and 1.4 Vpp,
and `make spectrum` records 64 coherent periods at 1.2 Vpp in
`doc/records/spectrum.txt`. `make curves` writes the data of the datasheet's
curves and draws them with gnuplot, and `make picture` redraws the layout
picture `doc/citob_core_layout.png` from the built GDS.

The project needs these tools on the path:

| Tool | Use |
|------|-----|
| `signoff` | The project's sign-off. It runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Circuit simulation, with d_cosim and Icarus for the sequencer |
| Icarus Verilog | Compiles `rtl/` for d_cosim |
| Magic | Draws the core from the kit's device generators, and extracts it for signoff |
| Netgen, KLayout | LVS and DRC inside signoff; KLayout's Python module also draws the layout picture |
| SKY130A under `$PDK_ROOT` | Device models and sky130_fd_sc_hd cells |
| OpenROAD, Yosys, the flow scripts under `$FLOW_HOME` | The stock flow of the sequencer on sky130hd |
| tclsh and tcllib | The model fit, the measurement, the sequencer bench and the flow script |
| gnuplot | The datasheet's curves (`make curves`, not CI); the Debian package gnuplot-nox |

## 3 Files

| Path | Contents |
|------|----------|
| `circuits/` | Hand-written SPICE, one block a file: citob_bias, citob_core, citob_fb and citob_por (the leaf cells), citob_analog and citob (the levels above) |
| `rtl/` | citob_seq and its d_cosim wrapper |
| `model/` | The real-number model `citob_model.sv`, its sine testbench, the fit script `fit.tcl` with its decks in `model/fit/`, and `sweep.tcl` for the amplitude sweep and long spectra |
| `benches/` | One ngspice testbench for each figure, run by `signoff`, and the supplies, enables and load that the citob_analog benches share (analog_supplies.inc, analog_fixture.inc); `seq.tcl` with the sequencer's testbenches in `benches/seq/` |
| `benches/char/`, `benches/curves/` | Characterisation decks of citob_por and citob_fb, and the decks that write the datasheet's curve data, run by hand or by `make curves` |
| `scripts/` | `measure.tcl`, the THD and settling measurement of waveform records |
| `flow/` | The stock OpenROAD flow of citob_seq on sky130hd: script, timing session, configuration and constraints |
| `layout/` | citob_core.tcl, the Magic script that places and wires the core, and rows.tcl, the row-placing procedures that it sources |
| `signoff/` | citob.toml (the locked rows, on the extracted core), citob_core.toml (DRC, LVS and one row of the drawn core), citob_schematic.toml (rows on device quantities), the locked limits and the pending list |
| `tests/` | `measure_test.tcl` and its records in `tests/cases/` (written by `make_cases.tcl` there); planted faults in `tests/faults/`, each a patch that the sign-off applies to a copy |
| `doc/` | Datasheet, design review, design notes, the records of `make sweep` and `make spectrum` in `doc/records/`, and the generated pictures with their scripts (`doc/curves/*.gp`, `doc/citob_core_layout.py`) |
