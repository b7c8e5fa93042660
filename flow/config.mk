# ==============================================================================
# config.mk    OpenROAD flow settings of the band decoder
# ==============================================================================

# The flow script fills in the run and flow folders before each run.

export DESIGN_NAME         = dahlo_decoder
export DESIGN_NICKNAME     = dahlo_decoder
export PLATFORM            = ihp-sg13g2

# ------------------------------------------------------------------------------
# Netlist and constraints
# ------------------------------------------------------------------------------

# The flow takes the netlist of rtl/synth.tcl, which ngspice also simulates,
# and skips its own Yosys run.
export SYNTH_NETLIST_FILES = @RUN@/synth/dahlo_decoder.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = @RUN@/decoder.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIBERTY                    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------

# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA            = 0 0 140 140
export CORE_AREA           = 20 20 120 120
export PLACE_DENSITY       = 0.30

# The platform's own tracks miss the cells' grid on Metal1 to Metal5.
export MAKE_TRACKS         = @FLOW@/make_tracks.tcl
export FASTROUTE_TCL       = @FLOW@/fastroute.tcl

# Decap cells placed as fill break rule M1.b.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# Repair keeps to the drive strengths that rtl/synth.tcl maps to.
export DONT_USE_CELLS      = sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_dlygate*

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES           = 2
export OR_SEED             = 1
