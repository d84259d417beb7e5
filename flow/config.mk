#-------------------------------------------------------------------------------
# config.mk  Stock-flow design configuration of the logic
#-------------------------------------------------------------------------------
export DESIGN_NAME          = conrill_core
export DESIGN_NICKNAME      = conrill_core
export PLATFORM             = asap7

export VERILOG_FILES        = $(sort $(wildcard $(CONRILL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(CONRILL_ROOT)/flow/conrill_core.sdc
# generic abc ran over ten minutes on the flat design without finishing; the liberty mapping follows anyway
export SYNTH_ARGS           = -noabc

#---- corners -------------------------------------------------------------------
# synthesis on the slow library; the stock default is the fast one
export CORNER               = WC
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES       = $(BC_NLDM_LIB_FILES)

#---- floorplan -----------------------------------------------------------------
export CORE_UTILIZATION     = 40
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 2
# below the platform's 0.60: the router's first pass leaves 4,035 violations instead of 4,518
export PLACE_DENSITY        = 0.45

#---- repair --------------------------------------------------------------------
export HOLD_SLACK_MARGIN    = 20
export SETUP_SLACK_MARGIN   = 20
export SKIP_LAST_GASP       = 1
