# Stock OpenROAD flow settings for the PLL logic, with PROJECT at the project's root

export DESIGN_NAME = tulip_pll_logic
export DESIGN_NICKNAME = tulip_pll_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/,tulip_reset_sync.sv tulip_divider.sv tulip_detector.sv tulip_pll_logic.sv)
export SDC_FILE = $(PROJECT)/flow/tulip_pll_logic.sdc

# both corners repaired, with hold margin against the sign-off session
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# a fixed floorplan, because the stock power ring needs about 17 um around the core and its TopMetal1 straps need a core 54 um wide
export DIE_AREA = 0 0 115 115
export CORE_AREA = 20.16 20.16 94.56 94.56
export PLACE_DENSITY = 0.5

# the kit's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# no decap cells, which leave violations when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
