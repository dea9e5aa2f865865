# The pair's logic: two branch searches under one cal_start synchronizer, in the branch's flow settings.
include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NAME = taiquad_iq_search
export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_search.sv $(FLOW_DIR)/../rtl/taiquad_iq_search.sv
