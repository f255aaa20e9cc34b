# a registered ALU on template A: LPSR cells in the sleep domain, kit flip-flops and isolation
# cells around it, on the kit's own platform
BLOCK_design_a_TOP := design_a
BLOCK_design_a_TEMPLATE := templates/a.toml
BLOCK_design_a_PLATFORM := sky130hd
BLOCK_design_a_RTL := blocks/design_a/design_a.v
BLOCK_design_a_TESTBENCH := blocks/design_a/testbench.v

# the ALU maps onto the mapping view, whose only cells without dont_use are the LPSR gates, and
# the registers onto the kit
BLOCK_design_a_LIBERTY_MAPS := design_a_alu:lib/georelax_a__tt_025C_1v80_mapping.lib
BLOCK_design_a_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_design_a_TIE := sky130_fd_sc_hd__conb_1 HI LO

# domain outputs may pass the kit's input-isolation cell on its data pin
BLOCK_design_a_ISOLATION := sky130_fd_sc_hd__lpflow_inputiso0p_1:A

BLOCK_design_a_UTILISATION := 0.65
BLOCK_design_a_DENSITY := 0.80
BLOCK_design_a_VIEWS = $(CELLS_A_NAMES)

# testbench on the mapped netlist, with the kit's models
BLOCK_design_a_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

# active-mode timing: SLP low, SLPB high and isolation off, a 10 ns clock at both corners
BLOCK_design_a_CLOCK := clk
BLOCK_design_a_PERIOD := 10
BLOCK_design_a_CASE := SLP 0 SLPB 1 ISO 0
BLOCK_design_a_INPUT_SLEW := 0.1
BLOCK_design_a_OUTPUT_LOAD := 0.005
BLOCK_design_a_CORNERS := tt ss
BLOCK_design_a_LIBERTY_tt = lib/georelax_a__tt_025C_1v80_active.lib \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_design_a_LIBERTY_ss = lib/georelax_a__ss_100C_1v60_active.lib \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
BLOCK_design_a_RCX = $(sky130hd_KIT)/rcx_patterns.rules

# kit cells of the worst path, which tests/test_design_blocks.py simulates
BLOCK_design_a_SIGNOFF := signoff/georelax_a.toml
BLOCK_design_a_EXTRACT := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__lpflow_inputiso0p_1
