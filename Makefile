PYTHON ?= python3
comma := ,
space := $(subst ,, )
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic test unit signoff tone ring calibrate plots clean layout layout-plot sweep tolerance

all: logic

logic: build/pocband_cal.vvp

build/pocband_cal.vvp: rtl/pocband_cal.sv
	mkdir -p build
	iverilog -g2012 -Wall -s pocband_cal -o $@ $<

# logic benches, figures on stdout and everything else in build/logic
LOGIC_DIR := build/logic

.PHONY: logic-bench flow flow-unit

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -s pocband_cal_tb -o $(LOGIC_DIR)/cal_tb.vvp rtl/pocband_cal.sv tb/pocband_cal_tb.sv
	@iverilog -g2012 -Wall -s pocband_cal_reset_tb -o $(LOGIC_DIR)/reset_tb.vvp rtl/pocband_cal.sv tb/pocband_cal_reset_tb.sv
	@vvp -n $(LOGIC_DIR)/cal_tb.vvp > $(LOGIC_DIR)/cal_tb.log
	@vvp -n $(LOGIC_DIR)/reset_tb.vvp > $(LOGIC_DIR)/reset_tb.log
	@grep -E '^(FAIL|UNKNOWN) ' $(LOGIC_DIR)/cal_tb.log $(LOGIC_DIR)/reset_tb.log >&2 || true
	@test "$$(grep -cxE 'failures = [0-9]+' $(LOGIC_DIR)/cal_tb.log)" = 1 || { echo "no single failures line in $(LOGIC_DIR)/cal_tb.log" >&2; exit 1; }
	@test "$$(grep -cxE 'unknown_outputs = [0-9]+' $(LOGIC_DIR)/reset_tb.log)" = 1 || { echo "no single unknown_outputs line in $(LOGIC_DIR)/reset_tb.log" >&2; exit 1; }
	@grep -xE 'failures = [0-9]+' $(LOGIC_DIR)/cal_tb.log
	@grep -xE 'unknown_outputs = [0-9]+' $(LOGIC_DIR)/reset_tb.log

flow-unit:
	@$(PYTHON) -m pytest -q -p no:cacheprovider flow/tests >&2

flow: flow-unit
	@$(PYTHON) flow/run_flow.py

unit:
	$(PYTHON) -m pytest -q tests flow/tests

signoff: all layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff

tone: all layout
	signoff sim signoff/pocband.toml tone --corner tt_1v80_27c

ring: all layout
	signoff sim signoff/pocband.toml ring --corner tt_1v80_27c

calibrate: all layout
	signoff sim benches/calibrate.toml calibrate --corner tt_1v80_27c --out build/calibrate

clean:
	rm -rf build

# tone and threshold tolerances of the calibration from model runs at the three corners, outside CI
TOLERANCE_CORNERS := tt_1v80_27c ss_1v62_m40c ff_1v98_85c

tolerance: all layout
	signoff sim signoff/pocband.toml model --corner $(subst $(space),$(comma),$(TOLERANCE_CORNERS)) \
	  -j 3 --out build/tolerance > build/tolerance.log
	for corner in $(TOLERANCE_CORNERS); do echo "## $$corner"; echo; \
	  $(PYTHON) model/tolerance.py build/tolerance/spec/model/$$corner || exit 1; echo; done

# the short benches at every combination of the specification's ranges, outside CI; a missed row
# is recorded in the tables, a bench that does not finish stops the sweep
SWEEP_BENCHES := ota swing clock switch
SWEEP_CORNERS := $(foreach p,tt ss ff sf fs,$(foreach v,1v62 1v98,$(foreach t,m40c 85c,$(foreach r,rclow rchigh,$(p)_$(v)_$(t)_$(r)))))
SWEEP_CORES ?= 6

build/sweep/sweep.toml: signoff/pocband.toml
	mkdir -p build/sweep
	{ echo 'include = "signoff/pocband.toml"'; echo 'name = "pocband-sweep"'; \
	  for corner in $(SWEEP_CORNERS); do \
	    set -- $$(echo $$corner | tr _ ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' \
	      $$corner $$1 $$(echo $$2 | sed 's/v/./') $$(echo $$3 | sed 's/m/-/; s/c$$//') $${4#rc} $${4#rc}; \
	  done; } > $@

sweep: all layout build/sweep/sweep.toml
	for bench in $(SWEEP_BENCHES); do \
	  signoff sim build/sweep/sweep.toml $$bench --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --samples 0 -j $(SWEEP_CORES) --out build/sweep/$$bench > build/sweep/$$bench.log; \
	  grep -q '^Not a sign-off' build/sweep/$$bench.log || { echo "sweep: $$bench did not finish" >&2; exit 1; }; \
	done
	for bench in $(SWEEP_BENCHES); do echo "### $$bench"; echo; cat build/sweep/$$bench/spec/table.md; echo; done

plots:
	$(PYTHON) tools/plots.py

# one magic script a drawn block, each writing build/layout/<block>.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/pocband_*.tcl))

layout: $(addprefix layout-,$(LAYOUT_BLOCKS))

layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log
	test -s build/layout/$*.gds

layout-plot: layout
	for block in $(LAYOUT_BLOCKS); do $(PYTHON_EXE) layout/png.py build/layout/$$block.gds doc/layout_$${block#pocband_}.png || exit 1; done
