# OpenROAD-flow-scripts configuration of kn_link_blk on ihp-sg13g2.
# The Makefile's block target passes KNITSHIFT_ROOT, KNITSHIFT_GDS and WORK_HOME.

export DESIGN_NAME = kn_link_blk
export DESIGN_NICKNAME = kn_link_blk
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KNITSHIFT_ROOT)/block/kn_link_blk.v
export SDC_FILE = $(KNITSHIFT_ROOT)/block/constraint.sdc

# Our views. The platform builds its Liberty lists from the three corner
# lists and ignores ADDITIONAL_LIBS (design review R30).
export ADDITIONAL_LEFS = $(sort $(wildcard $(KNITSHIFT_ROOT)/lef/kn_*.lef))
export ADDITIONAL_TYP_LIBS = $(sort $(wildcard $(KNITSHIFT_ROOT)/liberty/kn_*__typ.lib))
export ADDITIONAL_SLOW_LIBS = $(sort $(wildcard $(KNITSHIFT_ROOT)/liberty/kn_*__slow.lib))
export ADDITIONAL_FAST_LIBS = $(sort $(wildcard $(KNITSHIFT_ROOT)/liberty/kn_*__fast.lib))
export ADDITIONAL_GDS = $(sort $(wildcard $(KNITSHIFT_GDS)/kn_*.gds))
ifeq ($(ADDITIONAL_GDS),)
  $(error no knitshift GDS in KNITSHIFT_GDS "$(KNITSHIFT_GDS)"; make block builds it)
endif
export CORNERS = slow fast

# Hooks: dont_touch on our cells except while the clock tree is built,
# and the library's track grid
export PRE_FLOORPLAN_TCL = $(KNITSHIFT_ROOT)/block/dont_touch.tcl
export PRE_CTS_TCL = $(KNITSHIFT_ROOT)/block/cts_release.tcl
export POST_CTS_TCL = $(KNITSHIFT_ROOT)/block/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export MAKE_TRACKS = $(KNITSHIFT_ROOT)/block/tracks.tcl

# Floorplan and placement
export CORE_UTILIZATION = 70
export PLACE_DENSITY = 0.80

# Decap cells break rule M1.b of the kit's deck, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
export PDN_TCL = $(KNITSHIFT_ROOT)/block/pdn.tcl
