# ==============================================================================
# decoder.sdc    Band decoder timing against the band-select clock
# ==============================================================================

current_design dahlo_decoder

# ------------------------------------------------------------------------------
# Band-select clock
# ------------------------------------------------------------------------------

# The band-select state machine is not designed yet. It is assumed to run on
# the synthesizer's reference, taken as a 40 MHz automotive crystal, and to
# drive code and en straight from its registers. The clock is virtual because
# the decoder has no register of its own.
set period           25.0
create_clock -name band_clock -period $period

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Clock to output of the machine's registers at the slow corner, about 0.5 ns,
# plus up to 1.5 ns of wire across the macro
set input_late       2.0
# No credit is taken for the register's delay in the hold checks.
set input_early      0.0

set inputs           [get_ports {code[*] en}]
set_input_delay  -max $input_late  -clock band_clock $inputs
set_input_delay  -min $input_early -clock band_clock $inputs
# A drive-1 buffer stands in for the output stage of the machine's registers.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Half the period is kept for the array switches' gates to swing before the
# machine's next edge.
set output_late      [expr {$period / 2}]
# The arrays latch nothing, so the lines may change at the launching edge.
set output_early     0.0

set outputs          [get_ports {therm[*] therm_b[*]}]
set_output_delay -max $output_late  -clock band_clock $outputs
set_output_delay -min $output_early -clock band_clock $outputs

# Each therm line drives a 240 um resistor-array switch, whose gate takes 272 fF
# from 0 to 1.2 V in the kit's typical model, and a 2 um PMOS steering gate,
# with up to 14.1 fF of wire in the core's extraction.
set therm_load       0.30
# Each therm_b line drives 12 um of NMOS and 10 um of PMOS gate, about 25 fF,
# with up to 85 fF of wire in the core's extraction.
set therm_b_load     0.12

set_load $therm_load   [get_ports {therm[*]}]
set_load $therm_b_load [get_ports {therm_b[*]}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

# On-chip variation of 5 % on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05
