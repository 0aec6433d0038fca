# =============================================================================
# ctrl_synth.tcl                       synthesis of ctrl onto sg13g2_stdcell
# =============================================================================

yosys -import

set liberty $::env(STDCELL_LIB)
set output  $::env(OUT)

# -----------------------------------------------------------------------------
# Read and elaborate
# -----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/ctrl.sv
hierarchy -check -top ctrl

# -----------------------------------------------------------------------------
# Generic synthesis
# -----------------------------------------------------------------------------
synth -top ctrl -flatten -nofsm
opt_clean -purge

# -----------------------------------------------------------------------------
# Mapping
# -----------------------------------------------------------------------------
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_json $output
