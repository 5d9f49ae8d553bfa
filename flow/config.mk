export DESIGN_NAME = agoram_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/agoram_sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/agoram_sequencer.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a small die, wide enough for one pair of met4 and met5 PDN straps
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3

# The clock stops in power-down, so the tree only leaks there. Small buffers keep that leakage down.
# Without insertion delay CTS does not delay the latch's clock to match the gated flip-flops, which
# would only push the hold fix onto EN and slow the wake-up.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay

# In the kit's ss model the hvt PMOS of 0.42/0.5 um in this delay cell is off at 38 nA (-20 C, 1.62 V),
# where every other corner gives under a femtoampere, so hold repair must not use it.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
