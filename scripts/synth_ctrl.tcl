# ----------------------------------------------------------------------------
# synth_ctrl.tcl : maps tg_ctrl onto the kit's standard cells
# ----------------------------------------------------------------------------

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(CTRL_BUILD)]} {
    set build $::env(CTRL_BUILD)
} else {
    set build $root/build/ctrl
}
file mkdir $build

# Cells that the mappers must leave alone: fillers, delay lines, tristate
# drivers, scan and set/reset variants, and the clock gates, which the RTL
# places itself.
set dont_use {}
foreach pattern {
    sg13g2_antennanp sg13g2_decap_* sg13g2_fill_* sg13g2_sighold
    sg13g2_dlygate* sg13g2_ebufn_* sg13g2_einvn_* sg13g2_*lgcp_1
    sg13g2_sdf* sg13g2_dfrbp_* sg13g2_dlh* sg13g2_dll*
} {
    lappend dont_use -dont_use $pattern
}

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/tg_ctrl.sv
hierarchy -check -top tg_ctrl

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

synth -top tg_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# One tie cell serves every constant input. Outputs that would share a net
# with a tie cell or with each other get a buffer of their own.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# ----------------------------------------------------------------------------
# Report and write
# ----------------------------------------------------------------------------

tee -o $build/tg_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/tg_ctrl_syn.v
write_json $build/tg_ctrl_syn.json
