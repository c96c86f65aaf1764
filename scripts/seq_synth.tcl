# ----------------------------------------------------------------------------
# seq_synth.tcl  Sequencer mapped onto sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
# Run as: yosys -c scripts/seq_synth.tcl (make rtl). It writes
# build/rtl/citob_seq_cells.v, which seq_netlist.tcl turns into SPICE.
yosys -import

set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]

# ---- Synthesis ----
# The lpflow cells belong to other power domains and the probes are for
# test, so neither is mapped, as in the stock flow's platform.
read_slang rtl/citob_seq.sv --top citob_seq
synth -top citob_seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
opt -purge
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# ---- Constants ----
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ---- Netlist ----
# ngspice reads a bracket in a node name as a vector index, so every
# internal net gets a plain generated name. The ports keep theirs. Two
# outputs that come from one flop get a buffer, because write_cdl keeps
# one port a net.
splitnets
yosys rename -hide w:* c:*
yosys rename -enumerate
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
tee -o build/rtl/citob_seq_cells.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/rtl/citob_seq_cells.v
