# Feedforward block on ihp-sg13g2

export DESIGN_NAME = feedforward_block
export PLATFORM    = ihp-sg13g2

# OpenMP threads sleep while they wait. Spinning threads made global placement of
# this small block take 40 s instead of 0.3 s on a loaded machine.
export OMP_WAIT_POLICY = passive

# Project paths
# LEF paths must be absolute because the GDS merge reads them from the results folder.
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
BLOCK_DIR    := $(PROJECT_ROOT)/block
VIEWS_DIR    := $(PROJECT_ROOT)/build

export VERILOG_FILES = $(BLOCK_DIR)/feedforward_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# Library views
export ROW_CELLS ?= npg_dly_1
LIBERTY_NAME = $(VIEWS_DIR)/lib/$(1)/feedforward_domino_$(1).lib

export ADDITIONAL_LEFS      = $(foreach cell,$(ROW_CELLS),$(VIEWS_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(ROW_CELLS),$(VIEWS_DIR)/gds/$(cell).gds)
export ADDITIONAL_LIBS      = $(call LIBERTY_NAME,tt)
export ADDITIONAL_TYP_LIBS  = $(call LIBERTY_NAME,tt)
export ADDITIONAL_SLOW_LIBS = $(call LIBERTY_NAME,ss)
export ADDITIONAL_FAST_LIBS = $(call LIBERTY_NAME,ff)

# Keep the row cells
# The stock repair after the tree is skipped and run again in post_cts.tcl, once the
# row cells are marked again.
export DONT_TOUCH_CELLS ?= $(ROW_CELLS)
export POST_SYNTH_TCL    = $(BLOCK_DIR)/keep_cells.tcl
export PRE_CTS_TCL       = $(BLOCK_DIR)/release_cells.tcl
export POST_CTS_TCL      = $(BLOCK_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Keep the resizer from picking a row cell as a buffer of its own
export DONT_USE_CELLS = $(ROW_CELLS)

# Floorplan
# The core's lower left corner lies on the 0.48 um by 0.42 um track grid, so the cells'
# pins land on tracks.
export DIE_AREA  = 0 0 93.12 94.5
export CORE_AREA = 17.76 18.9 75.36 75.6
export PLACE_DENSITY = 0.60

# Tracks
# The platform's own tracks route this block clean too, but the detailed router then needs 27
# passes to clear Metal3 spacing between the output pins on the right edge and the VDD ring.
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree too. The tree builder must
# not balance the delayed clock against the direct one, so insertion delay is off.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -no_insertion_delay

# Fill with plain fill cells, because the kit's decap cells can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
