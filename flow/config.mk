# gustwake_cal on sky130hd, the stock OpenROAD flow (run by scripts/flow.sh)

FLOW_CFG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gustwake_cal
export DESIGN_NICKNAME = gustwake_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(addprefix $(FLOW_CFG_DIR)/../rtl/,gustwake_cal.sv \
                              gustwake_cal_seq.sv gustwake_cal_engine.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CFG_DIR)/constraint.sdc

# Corners: sign-off's slow and fast sky130hd views
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair margin (ns)
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan: about 400 cells with the taps
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
