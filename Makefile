# adc4: netlists from the schematics, the logic, tests, the main run and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := comparator sr_latch input_switch reference_switch tap_switch tap_switch_park ladder_segment clock_buffer
NETLISTS := $(CELLS:%=build/spice/%.spice)

# xschem wants $HOME/.xschem, and CI runs with an empty HOME
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists test run signoff clean
all: netlists cosim model-logic encoder-spice logic-bench

netlists: $(NETLISTS) build/spice/window_mux.spice

build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	grep -q '^\.subckt $*' $@

# xschem puts a cell's parameters on its .subckt line only below the top, so the graded
# switches are netlisted under a one-instance wrapper and their own block is kept
PARAM_CELLS := tap_switch tap_switch_park

$(PARAM_CELLS:%=build/spice/%.spice): build/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/spice build/xschem_wrap $(XSCHEM_HOME)/.xschem
	{ printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'; \
	  echo 'C {$(CURDIR)/cells/$*.sym} 0 0 0 0 {name=x1}'; \
	  awk '/^B 5 / { match($$0, /name=[^ }]*/); name = substr($$0, RSTART + 5, RLENGTH - 5); \
	    printf "C {iopin.sym} %g %g 0 0 {name=p%d lab=%s}\n", ($$3 + $$5) / 2, ($$4 + $$6) / 2, ++n, name }' \
	    cells/$*.sym; } > build/xschem_wrap/$*_wrapper.sch
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem_wrap build/xschem_wrap/$*_wrapper.sch
	sed -n '/^\.subckt $* /,/^\.ends/p' build/xschem_wrap/$*_wrapper.spice > $@
	grep -q '^\.subckt $* .*width=' $@

build/spice/window_mux.spice: spice/window_mux.tcl
	tclsh $< $@

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/schematics.mk

test: all
	tclsh tests/run.tcl

# the whole converter at typical, nominal devices
run: all
	signoff sim signoff/adc4.toml adc --corner tt

signoff: all
	signoff run signoff/adc4.toml

clean:
	rm -rf build
