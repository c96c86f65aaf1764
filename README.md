# CITOB

CITOB is a class-AB analog pad driver for SKY130 mixed-signal chips. It is an
inverting amplifier of gain -1 that takes an on-chip signal about mid-supply off
the die, at 1.2 Vpp into 10 kOhm in parallel with 20 pF, with THD of -60 dB or
better. It powers down below 1 uA, and a SystemVerilog sequencer wakes it in a
fixed number of clock cycles and raises READY once the output is valid.

The amplifier is a folded cascode with a pfet_01v8_lvt input pair, a cascoded
PMOS load and a common-source output pair. A floating complementary pair in the
right folded branch level-shifts both output gate drives and holds the
quiescent current in a translinear loop with two diode stacks.

```
              20k Rin            20k Rf
   IN  ---/\/\/---+---------/\/\/----------+
                  |                         |
                  |  INM   citob_core       |
                  +----|-\  PMOS LVT pair ->|
   VCM ----------------|+/  NMOS folded     +------------ OUT  (10k || 20 pF)
                          |  cascode, class-AB
                          |  pair, CS output,
   IREF -> citob_bias ====+  Miller Cc + Rz
            VBP VCP VCN VBN
               ^ BIAS_EN    ^ AMP_EN  ^ OUT_EN
               |            |         |
   CLK  ---> citob_seq (SystemVerilog) ------------------> READY
   PD   --->    ^ POR_N
   VDD  ---> citob_por
```

## 1 Results

All figures below come from one `make test` run (`signoff run
signoff/citob.toml`) of the committed circuits, on the schematic netlists,
because no block is drawn yet. Each is the worst over the corners that its row
names (tt, ss_cold, ss_hot, ff_cold, ff_hot), and the offset sigma comes from
30 mismatch samples at tt.

| Row | Limit | Worst | Corner | Netlist | Status |
|-----|-------|-------|--------|---------|--------|
| THD, 10 kHz, 1.2 Vpp, 10 kOhm, 20 pF | -60 dB max | -77.5 dB | ss_cold | schematic (extracted core pending) | met on schematic |
| Output noise, 100 Hz to 1 MHz | 150 uV max | 85.7 uV | ss_hot | schematic | met |
| Phase margin, 10 kOhm, 50 pF | 55 deg min | 69.2 deg | ss_cold | schematic (extracted core pending) | met on schematic |
| Gain margin, 10 kOhm, 50 pF | 10 dB min | 20.3 dB | ff_hot | schematic | met |
| Offset sigma, untrimmed | 4 mV max | 2.32 mV | tt, 30 samples | schematic | met |
| Quiescent supply current | 400 uA max | 218 uA | tt | schematic | met |
| Power-down supply current | 1 uA max | 0.22 uA | ff_hot | schematic | met |
| Wake-up, PD release to READY, OUT settled | 10 us max | 7.15 us | ss_cold | schematic | met |
| Start-up from zero supply, PD low and high | 10 us max | 7.15 us | ss_cold, PD high | schematic | met |
| Signed gain, sequencer in d_cosim | -1.01 to -0.99 | -0.9996 | ff_hot | schematic | met |
| Headroom, least VDS - VDSAT | 0 mV min | 43 mV | ss_cold | schematic | met |
| OUT error at and after READY | 1 mV max | 0.001 mV | ss_hot | schematic | met |
| OUT move during wake | 550 mV min | 597.8 mV | ff_hot | schematic | met |
| THD at 1.2 Vpp, typical (stretch) | -72 dB max | -94.3 dB | tt | schematic | met |
| THD at 1.4 Vpp (stretch) | -60 dB max | -74.9 dB | ss_hot | schematic | met |
| Model against transistors | 6 dB max | none | | | not built |
| Sequencer bench, reset test, flow | 0 failures, no negative slack | none | | | not built |
| Core area (reported) | none | none | | | no layout yet |

The rows that are not built yet stand in `signoff/pending`, so the run ends
`SIGNOFF OPEN`. The whole run took 2 min 47 s of wall time on 8 cores, and
the last two rows, added after it, come from `signoff sim signoff/citob.toml
wake` at the five corners.

## 2 Use

Two commands do all the set-up and checking. `make sim` builds the sequencer
for d_cosim and runs the system bench at the typical corner, printing its
figures. `make test` builds everything from source and runs the whole sign-off,
as CI does through `.ci/run`.

The project needs these tools on the path:

| Tool | Use |
|------|-----|
| `signoff` | The project's sign-off. It runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Circuit simulation, with d_cosim and Icarus for the sequencer |
| Icarus Verilog | Compiles `rtl/` for d_cosim |
| SKY130A under `$PDK_ROOT` | Device models and sky130_fd_sc_hd cells |

## 3 Files

| Path | Contents |
|------|----------|
| `circuits/` | Hand-written SPICE, one block a file: citob_bias, citob_core, citob_fb and citob_por (the leaf cells), citob_analog and citob (the levels above) |
| `rtl/` | citob_seq and its d_cosim wrapper |
| `benches/` | One ngspice testbench for each figure, run by `signoff`, and the supplies, enables and load that the citob_analog benches share (analog_fixture.inc) |
| `benches/char/` | Characterisation decks of citob_por and citob_fb, run by hand |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | Planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | Design review and design notes |
