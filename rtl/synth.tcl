# ==============================================================================
# synth.tcl: synthesis of one logic block to sg13g2 cells
# ==============================================================================

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set top      $::env(SYNTH_TOP)
set sources  $::env(SYNTH_SOURCES)
set build    build/$top

# sg13g2_slgcp_1 swaps GATE and CLK between its Verilog and SPICE views. The
# rest are clock gates, delay and physical cells with no place in this logic.
set dont_use {
    sg13g2_slgcp_1
    sg13g2_lgcp_1
    sg13g2_sighold
    sg13g2_antennanp
    sg13g2_dlygate*
    sg13g2_decap_*
    sg13g2_fill_*
}

set dont_use_flags {}
foreach cell $dont_use {
    lappend dont_use_flags -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang {*}$sources --top $top
yosys hierarchy -check -top $top

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------

yosys synth -top $top -flatten

# ------------------------------------------------------------------------------
# Technology mapping
# ------------------------------------------------------------------------------

yosys dfflibmap -liberty $liberty {*}$dont_use_flags
yosys abc -liberty $liberty {*}$dont_use_flags
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys autoname
yosys check -assert -noinit
yosys stat -liberty $liberty

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

yosys write_verilog -noattr -noexpr $build/$top.v
yosys write_json $build/$top.json
