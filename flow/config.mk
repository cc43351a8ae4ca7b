# ORFS configuration: quench_timer on sky130hd, slow and fast corners.
# Run from the project root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# (flow/run.sh does so and prints the figures).
export DESIGN_NAME     = quench_timer
export DESIGN_NICKNAME = quench_timer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath rtl/quench_timer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(abspath flow/constraint.sdc)

# Repair and report at both corners (the stock flow otherwise repairs tt only).
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few dozen cells: a fixed small die, room for the pins and the grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Input ports buffered by a plain buffer, outputs not at all: by default
# the flow's buffer_ports put the delay cell sky130_fd_sc_hd__clkdlybuf4s15
# on every port, about 0.5 ns each at ss on det and on rel, rch and force,
# all of it in DOUT-to-REL and so in every held time. The output flops drive
# the ports straight (0.02 pF, flow/constraint.sdc). (With no input buffers,
# Icarus cannot annotate the wires from the holdoff bus straight to
# several cells.)
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
