# harcap sequencer in the stock flow

export DESIGN_NAME = harcap_seq
export DESIGN_NICKNAME = harcap_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HARCAP_ROOT)/rtl/harcap_seq.sv $(HARCAP_ROOT)/flow/harcap_clock_gate_sky130hd.sv
export SDC_FILE = $(HARCAP_ROOT)/flow/harcap_seq.sdc
# The stock front end stops at a return in a function, which slang reads.
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# time and repair at both ends of the kit's libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Build the tree behind the clock gate only, from small buffers. The free-running
# net reaches just the synchronisers and the gate, and every buffer on it would
# toggle while asleep.
export CTS_ARGS = -clk_nets clock_gate.GCLK -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable -delay_buffer_derate 0 -dont_use_dummy_load
