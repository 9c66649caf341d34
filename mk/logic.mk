# adc4 digital logic: testbenches, d_cosim model and the encoder's gate netlist.

LOGIC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SPICE := $(LOGIC_ROOT)/build/spice
LOGIC_TESTS_DIR := $(LOGIC_ROOT)/tests/logic

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
NGSPICE  ?= ngspice

LOGIC_RTL   := $(addprefix $(LOGIC_ROOT)/rtl/,cal_engine.sv encoder.sv adc4_logic.sv)
LOGIC_TESTS := engine sequence encoder
LOGIC_VVPS  := $(foreach t,$(LOGIC_TESTS),$(LOGIC_BUILD)/tb_$(t).vvp)

LOGIC_STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY   = $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE = $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice
LOGIC_SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# port order of .subckt encoder_gates
LOGIC_GATE_PORTS := CLK RST_N $(foreach i,$(shell seq 0 59),q$(i)) $(foreach i,$(shell seq 0 59),en$(i)) \
                    CAL_DONE D0 D1 D2 D3 VDD VSS

# closing-line check: the last `N passed, N failed` line of a log must report no failure
logic_closing_ok = grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(1) | tail -n 1 | grep -Eq '^[0-9]+ passed, 0 failed$$'

.PHONY: model-logic logic-test cosim cosim-smoke encoder-spice encoder-spice-check logic-clean

# testbenches
logic-test: $(LOGIC_VVPS)
	@fail=0; \
	for t in $(LOGIC_TESTS); do \
	  log=$(LOGIC_BUILD)/tb_$$t.log; \
	  start=$$(date +%s.%N); \
	  $(VVP) -N $(LOGIC_BUILD)/tb_$$t.vvp > $$log 2>&1; rc=$$?; \
	  end=$$(date +%s.%N); \
	  echo "== tb_$$t"; cat $$log; \
	  awk -v s=$$start -v e=$$end 'BEGIN { printf "(%.1f s)\n", e - s }'; \
	  if [ $$rc -ne 0 ] || ! $(call logic_closing_ok,$$log); then echo "tb_$$t FAILED"; fail=1; fi; \
	done; \
	exit $$fail

$(LOGIC_BUILD)/tb_%.vvp: $(LOGIC_TESTS_DIR)/tb_%.sv $(LOGIC_TESTS_DIR)/reference.svh $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -I $(LOGIC_TESTS_DIR) -s tb_$* -o $@ $< $(LOGIC_RTL)

# d_cosim model
cosim: $(LOGIC_BUILD)/adc4_logic.vvp

$(LOGIC_BUILD)/adc4_logic.vvp: $(LOGIC_ROOT)/benches/cosim/adc4_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s adc4_logic_cosim -o $@ $^

# the model's sine bench
model-logic: $(LOGIC_BUILD)/tb_model.vvp

$(LOGIC_BUILD)/tb_model.vvp: $(LOGIC_ROOT)/benches/model/tb_model.sv $(LOGIC_ROOT)/model/adc4_model.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s tb_model -o $@ $^

# The smoke deck names the model by a path relative to the repository root.
cosim-smoke: $(LOGIC_BUILD)/adc4_logic.vvp
	cd $(LOGIC_ROOT) && $(NGSPICE) -b benches/cosim/smoke.sp > $(LOGIC_BUILD)/smoke.log 2>&1; \
	rc=$$?; grep -E 'after edge|FAIL|passed|rror' $(LOGIC_BUILD)/smoke.log; \
	[ $$rc -eq 0 ] && ! grep -q 'rror' $(LOGIC_BUILD)/smoke.log && $(call logic_closing_ok,$(LOGIC_BUILD)/smoke.log)

# encoder gate netlist
encoder-spice: $(LOGIC_SPICE)/encoder_gates.spice

$(LOGIC_SPICE)/encoder_gates.spice: $(LOGIC_ROOT)/rtl/encoder.sv $(LOGIC_ROOT)/rtl/encoder_gates.sv
	@test -n "$(PDK_ROOT)" && test -f $(LOGIC_LIBERTY) && test -f $(LOGIC_CELL_SPICE) \
	  || { echo "PDK_ROOT does not point at the IHP SG13G2 kit"; exit 1; }
	@mkdir -p $(LOGIC_SPICE)
	awk 'toupper($$1) == ".SUBCKT" { p = ""; \
	  for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") p = p (p == "" ? "" : ", ") $$i; \
	  if (p != "") printf "(* blackbox *) module %s(%s); inout %s; endmodule\n", $$2, p, p }' \
	  $(LOGIC_CELL_SPICE) > $(LOGIC_SPICE)/sg13g2_blackbox.v
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_SPICE)/encoder_gates.yosys.log -p " \
	  read_slang $(LOGIC_ROOT)/rtl/encoder.sv $(LOGIC_ROOT)/rtl/encoder_gates.sv; \
	  synth -flatten -top encoder_gates; \
	  dfflibmap -liberty $(LOGIC_LIBERTY); \
	  abc -liberty $(LOGIC_LIBERTY); \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  tee -o $(LOGIC_SPICE)/encoder_gates.stat stat -liberty $(LOGIC_LIBERTY); \
	  write_verilog -noattr $(LOGIC_SPICE)/encoder_gates.v"
	TMPDIR=/tmp $(YOSYS) -q -p " \
	  read_verilog -lib $(LOGIC_SPICE)/sg13g2_blackbox.v; \
	  read_verilog $(LOGIC_SPICE)/encoder_gates.v; \
	  write_spice $(LOGIC_SPICE)/encoder_gates.yosys.spice"
	{ echo "* encoder_gates: Q register, masked ones-count and D register of adc4 in sg13g2_stdcell"; \
	  echo "* ports: CLK RST_N q0..q59 en0..en59 CAL_DONE D0..D3 VDD VSS"; \
	  sed -E -e '/^\* SPICE netlist/d' \
	    -e 's/(^| )(q|en|D)\.([0-9]+)/\1\2\3/g' \
	    -e '/^X/s/ (sg13g2_[a-z0-9_]+)$$/ VDD VSS \1/' \
	    $(LOGIC_SPICE)/encoder_gates.yosys.spice \
	  | awk -v ports="$(LOGIC_GATE_PORTS)" '/^\.SUBCKT encoder_gates/ { \
	      n = split(ports, p, " "); line = ".SUBCKT encoder_gates"; \
	      for (i = 1; i <= n; i++) { if (length(line) + length(p[i]) > 95) { print line; line = "+" } \
	        line = line " " p[i] } \
	      print line; next } { print }'; } > $@
	@grep -c '^X' $@ | sed 's/^/cells: /'

# transistor-level check of the gate netlist with the kit's models, in a folder of its own
encoder-spice-check: $(LOGIC_SPICE)/encoder_gates.spice
	@test -f $(LOGIC_SPICEINIT) || { echo "no ngspice init file in the kit"; exit 1; }
	mkdir -p $(LOGIC_BUILD)/gates
	cp $(LOGIC_SPICEINIT) $(LOGIC_BUILD)/gates/.spiceinit
	cp $< $(LOGIC_BUILD)/gates/
	cd $(LOGIC_BUILD)/gates && PDK=ihp-sg13g2 $(NGSPICE) -b $(LOGIC_TESTS_DIR)/encoder_gates.sp \
	  > check.log 2>&1; \
	rc=$$?; grep -E 'code|FAIL|passed|power|rror' check.log; \
	[ $$rc -eq 0 ] && ! grep -q 'rror' check.log && $(call logic_closing_ok,check.log)

logic-clean:
	rm -rf $(LOGIC_BUILD) $(LOGIC_SPICE)/encoder_gates* $(LOGIC_SPICE)/sg13g2_blackbox.v

# logic bench and reset test (benches/logic/run.tcl compiles its own copies in its run folder)
LOGIC_BENCHES := $(LOGIC_BUILD)/tb_logic.vvp $(LOGIC_BUILD)/tb_reset.vvp

.PHONY: logic-bench
logic-bench: $(LOGIC_BENCHES)

$(LOGIC_BENCHES): $(LOGIC_BUILD)/%.vvp: $(LOGIC_ROOT)/benches/logic/%.sv $(LOGIC_ROOT)/model/adc4_model.sv \
                  $(LOGIC_TESTS_DIR)/reference.svh $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -I $(LOGIC_TESTS_DIR) -s $* -o $@ $< $(LOGIC_ROOT)/model/adc4_model.sv $(LOGIC_RTL)

# stock OpenROAD flow on adc4_logic, in build/flow
.PHONY: flow
flow:
	bash $(LOGIC_ROOT)/flow/run.sh $(LOGIC_ROOT)/build/flow
