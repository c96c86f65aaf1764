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

RESULTS_TABLE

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
| `benches/` | One ngspice testbench for each figure, run by `signoff` |
| `benches/char/` | Characterisation decks of citob_por and citob_fb, run by hand |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | Planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | Design review and design notes |
