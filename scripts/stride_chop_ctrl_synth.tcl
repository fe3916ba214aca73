# ============================================================================
# stride_chop_ctrl_synth.tcl   synthesis of the clock controller onto sg13g2
# ============================================================================
# Usage: yosys -p "tcl scripts/stride_chop_ctrl_synth.tcl [netlist.v]"

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist [expr {$argc > 0 ? [lindex $argv 0] : "$root/build/logic/stride_chop_ctrl.v"}]
file mkdir [file dirname $netlist]

# ----------------------------------------------------------------------------
# elaboration
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $root/rtl/stride_chop_ctrl.sv --top stride_chop_ctrl
hierarchy -check -top stride_chop_ctrl
synth -flatten -top stride_chop_ctrl

# ----------------------------------------------------------------------------
# mapping
# ----------------------------------------------------------------------------
# The flops without Q_N are kept out, so that a register reset high (settle)
# and the toggle (chop) take their inverted output from the flop itself
# rather than from an inverter behind it.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_*
abc -liberty $liberty
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $netlist
