# ----------------------------------------------------------------------------
# seq_netlist.tcl  Sequencer gate netlist written as kit-cell SPICE
# ----------------------------------------------------------------------------
# Run as: openroad -no_init -exit scripts/seq_netlist.tcl (make rtl). It
# reads build/rtl/citob_seq_cells.v and writes build/rtl/citob_seq.spice,
# which is generated and never edited.
set platform [file join $::env(FLOW_HOME) platforms sky130hd]
set kit      [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set output   build/rtl/citob_seq.spice

read_lef     [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef     [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_verilog build/rtl/citob_seq_cells.v
link_design  citob_seq

# ---- Supply ports ----
# The gate netlist has no supply nets, so both are made ports here and
# every cell's rail and body pins are joined to them.
set block [ord::get_db_block]
foreach {name type} {VPWR POWER VGND GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    odb::dbBTerm_create $net $name
}
add_global_connection -net VPWR -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VGND -pin_pattern {^V(GND|NB)$} -ground
global_connect

# ---- SPICE ----
# The CDL views list each cell's pins in the order of its SPICE model.
write_cdl -masters [file join $kit cdl sky130_fd_sc_hd.cdl] $output.part

# The top cell instantiates the sequencer with this port order, so any
# other order stops the build.
set expected {amp_en bias_en clk out_en pd por_n ready unity unity_sync VPWR VGND}
set file [open $output.part]
set text [read $file]
close $file
if {![regexp {\.SUBCKT citob_seq ([^\n]*(?:\n\+[^\n]*)*)} $text -> ports]
        || [regsub -all {\s*\n\+\s*} $ports " "] ne $expected} {
    puts stderr "seq_netlist: citob_seq ports are not \"$expected\""
    exit 1
}
file rename -force $output.part $output
exit
