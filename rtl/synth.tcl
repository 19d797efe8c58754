# ============================================================================
# synth.tcl   Yosys cell count of the readout on the kit's cells
# ============================================================================
# From the repository root:
#   TMPDIR=/tmp yosys -c rtl/synth.tcl
# READOUT_PARAMS_DIR points at another readout_params.svh; the netlist goes to
# READOUT_NETLIST when it is set.

yosys -import

set rtl_dir    [file dirname [file normalize [info script]]]
set params_dir $rtl_dir
if {[info exists ::env(READOUT_PARAMS_DIR)]} {
    set params_dir $::env(READOUT_PARAMS_DIR)
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

set sources {}
foreach name {readout.sv readout_reset_sync.sv readout_trim.sv readout_word.sv} {
    lappend sources $rtl_dir/$name
}

read_liberty -lib $liberty
read_slang -I $params_dir --top readout {*}$sources
synth -top readout -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
check -assert
stat -liberty $liberty
if {[info exists ::env(READOUT_NETLIST)]} {
    write_verilog -noattr $::env(READOUT_NETLIST)
}
