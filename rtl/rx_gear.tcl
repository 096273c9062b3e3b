# ==============================================================================
# rx_gear.tcl: synthesis of rx_gear to sg13g2 cells
# ==============================================================================

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build    build/rx_gear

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
yosys read_slang rtl/rx_gear.sv --top rx_gear
yosys hierarchy -check -top rx_gear

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------

yosys synth -top rx_gear -flatten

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

yosys write_verilog -noattr -noexpr $build/rx_gear.v
yosys write_json $build/rx_gear.json
