# ==============================================================================
# logic.mk               Decoder and trim register netlists, benches, flow
# ==============================================================================

LOGIC_BUILD    = $(BUILD)/logic
DECODER_RTL    = rtl/range_decoder.sv
DECODER_PORTS  = RNG0 RNG1 EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI OFF OFFB VDD VSS
DECODER_DRIVER = sg13g2_buf_4
TRIM_RTL       = rtl/trim_register.sv
TRIM_PORTS     = SCK SDI CSB RSTN SDO $(foreach bit,$(shell seq 0 19),TSNK$(bit)) \
                 $(foreach bit,$(shell seq 0 19),TSRCB$(bit)) VDD VSS

STDCELL       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_V     = $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: logic-netlist trim-netlist logic-bench trim-logic-bench flow-report

# ------------------------------------------------------------------------------
# Kit-cell netlist
# ------------------------------------------------------------------------------
# Every output gets its own buffer, sized for the switch gates it drives.
DECODER_YOSYS = \
  read_liberty -lib $(STDCELL_LIB); \
  read_verilog -sv $(DECODER_RTL); \
  synth -flatten -top range_decoder; \
  abc -liberty $(STDCELL_LIB); \
  iopadmap -bits -outpad $(DECODER_DRIVER) A:X; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(LOGIC_BUILD)/range_decoder_cells.txt stat -liberty $(STDCELL_LIB); \
  write_json $(LOGIC_BUILD)/range_decoder.json; \
  write_verilog -noattr $(LOGIC_BUILD)/range_decoder_cells.v

$(LOGIC_BUILD)/range_decoder.json $(LOGIC_BUILD)/range_decoder_cells.v &: $(DECODER_RTL) mk/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/yosys.log -p '$(DECODER_YOSYS)'

$(LOGIC_BUILD)/range_decoder.spice: $(LOGIC_BUILD)/range_decoder.json tools/cell_netlist.py
	$(PYTHON) tools/cell_netlist.py $< $(STDCELL_SPICE) --top range_decoder \
	  --ports '$(DECODER_PORTS)' -o $@

# The trim latches drive the switch gates straight, so the register gets no
# output buffers.
TRIM_YOSYS = \
  read_liberty -lib $(STDCELL_LIB); \
  read_verilog -sv $(TRIM_RTL); \
  synth -flatten -top trim_register; \
  dfflibmap -liberty $(STDCELL_LIB); \
  abc -liberty $(STDCELL_LIB); \
  opt_clean -purge; \
  check -assert -mapped; \
  tee -o $(LOGIC_BUILD)/trim_register_cells.txt stat -liberty $(STDCELL_LIB); \
  write_json $(LOGIC_BUILD)/trim_register.json; \
  write_verilog -noattr $(LOGIC_BUILD)/trim_register_cells.v

$(LOGIC_BUILD)/trim_register.json $(LOGIC_BUILD)/trim_register_cells.v &: $(TRIM_RTL) mk/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -w 'Latch inferred for signal .*codes' -l $(LOGIC_BUILD)/trim_yosys.log \
	  -p '$(TRIM_YOSYS)'

$(LOGIC_BUILD)/trim_register.spice: $(LOGIC_BUILD)/trim_register.json tools/cell_netlist.py
	$(PYTHON) tools/cell_netlist.py $< $(STDCELL_SPICE) --top trim_register \
	  --ports '$(TRIM_PORTS)' -o $@

logic-netlist: $(LOGIC_BUILD)/range_decoder.spice
trim-netlist: $(LOGIC_BUILD)/trim_register.spice
netlists: logic-netlist trim-netlist

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
# The same testbench runs on the RTL and on the kit-cell netlist. Every step
# is run even after a failure, so that the figures are always printed.
BENCH_DIR     = $(LOGIC_BUILD)/bench
BENCH_TB      = benches/range_decoder_tb.sv
BENCH_VERILOG = iverilog -g2012 -Wall -Wno-timescale -s range_decoder_tb
TRIM_DIR      = $(LOGIC_BUILD)/trim_bench
TRIM_TB       = benches/trim_register_tb.sv
TRIM_VERILOG  = iverilog -g2012 -Wall -Wno-timescale -s trim_register_tb

logic-bench:
	@mkdir -p $(BENCH_DIR)
	@rm -f $(BENCH_DIR)/*.vvp $(BENCH_DIR)/*.log
	@status=0; \
	$(MAKE) -s --no-print-directory $(LOGIC_BUILD)/range_decoder_cells.v \
	  > $(BENCH_DIR)/synth.log 2>&1 || status=1; \
	$(BENCH_VERILOG) -o $(BENCH_DIR)/rtl.vvp $(BENCH_TB) $(DECODER_RTL) \
	  > $(BENCH_DIR)/rtl_compile.log 2>&1 || status=1; \
	$(BENCH_VERILOG) -o $(BENCH_DIR)/cells.vvp $(BENCH_TB) \
	  $(LOGIC_BUILD)/range_decoder_cells.v $(STDCELL_V) \
	  > $(BENCH_DIR)/cells_compile.log 2>&1 || status=1; \
	for view in rtl cells; do \
	  vvp -n $(BENCH_DIR)/$$view.vvp > $(BENCH_DIR)/$$view.log 2>&1 || status=1; \
	done; \
	$(PYTHON) tools/bench_figures.py $(BENCH_DIR)/rtl.log $(BENCH_DIR)/cells.log || status=1; \
	exit $$status

trim-logic-bench:
	@mkdir -p $(TRIM_DIR)
	@rm -f $(TRIM_DIR)/*.vvp $(TRIM_DIR)/*.log
	@status=0; \
	$(MAKE) -s --no-print-directory $(LOGIC_BUILD)/trim_register_cells.v \
	  > $(TRIM_DIR)/synth.log 2>&1 || status=1; \
	$(TRIM_VERILOG) -o $(TRIM_DIR)/rtl.vvp $(TRIM_TB) $(TRIM_RTL) \
	  > $(TRIM_DIR)/rtl_compile.log 2>&1 || status=1; \
	$(TRIM_VERILOG) -o $(TRIM_DIR)/cells.vvp $(TRIM_TB) \
	  $(LOGIC_BUILD)/trim_register_cells.v $(STDCELL_V) \
	  > $(TRIM_DIR)/cells_compile.log 2>&1 || status=1; \
	for view in rtl cells; do \
	  vvp -n $(TRIM_DIR)/$$view.vvp > $(TRIM_DIR)/$$view.log 2>&1 || status=1; \
	done; \
	$(PYTHON) tools/bench_figures.py $(TRIM_DIR)/rtl.log $(TRIM_DIR)/cells.log || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Each run starts from an empty folder, so no report can be left over from an
# earlier run.
FLOW_WORK    = $(LOGIC_BUILD)/flow
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/essmir_logic/base
FLOW_REPORTS = $(FLOW_WORK)/reports/ihp-sg13g2/essmir_logic/base
FLOW_LOGS    = $(FLOW_WORK)/logs/ihp-sg13g2/essmir_logic/base
FLOW_LIB     = $(FLOW_HOME)/platforms/ihp-sg13g2/lib
SLOW_LIB     = $(FLOW_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB     = $(FLOW_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

flow-report:
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@status=0; \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) finish \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 || status=1; \
	for corner in slow fast; do \
	  if [ $$corner = slow ]; then lib=$(SLOW_LIB); else lib=$(FAST_LIB); fi; \
	  LIBERTY=$$lib ODB=$(FLOW_RESULTS)/6_final.odb SDC=flow/essmir_logic.sdc \
	  SPEF=$(FLOW_RESULTS)/6_final.spef \
	  openroad -exit -no_init -threads 2 flow/corner_timing.tcl \
	    > $(FLOW_WORK)/timing_$$corner.log 2>&1 || status=1; \
	done; \
	$(PYTHON) tools/flow_figures.py \
	  --timing slow=$(FLOW_WORK)/timing_slow.log --timing fast=$(FLOW_WORK)/timing_fast.log \
	  --metrics $(FLOW_LOGS)/5_2_route.json --drc $(FLOW_REPORTS)/5_route_drc.rpt || status=1; \
	exit $$status
