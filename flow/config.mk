NESPEAK := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# synthesis reads the SystemVerilog through read_slang
export VERILOG_FILES = $(NESPEAK)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NESPEAK)/flow/constraint.sdc

# repair at both corners
# ss at 1.60 V lies under the 1.62 V floor and ff at 1.95 V is the kit's highest supply. At
# -40 C the ss view is slower and the ff view faster than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# small clock buffers
# The tree drives about twenty flops at 10 MHz, where the default clkbuf_16 only adds supply current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export OR_SEED = 1
