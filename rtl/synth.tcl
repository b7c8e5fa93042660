# ==============================================================================
# synth.tcl    Band decoder mapped to sg13g2 standard cells
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# DECODER_OUT lets a bench synthesise into its own run folder
set output  build/decoder
if {[info exists ::env(DECODER_OUT)]} {
    set output $::env(DECODER_OUT)
}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/dahlo_decoder.sv --top dahlo_decoder

# ------------------------------------------------------------------------------
# Synthesise
# ------------------------------------------------------------------------------

synth -top dahlo_decoder -flatten
opt_clean -purge

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

# Keep cells above drive 2 out. The lines are static, so their gate load only
# slows the edges.
abc -liberty $liberty -dont_use *_4 -dont_use *_8 -dont_use *_16 -dont_use sg13g2_dlygate*
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# Buffer any wire left between two ports, since every line must come from a cell.
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert -noinit
stat -liberty $liberty
file mkdir $output
write_json    $output/dahlo_decoder.json
write_verilog -noattr $output/dahlo_decoder.v
