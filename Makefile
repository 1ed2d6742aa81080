PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic test unit signoff tone ring plots clean layout layout-plot

all: logic

logic: build/pocband_cal.vvp

build/pocband_cal.vvp: rtl/pocband_cal.sv
	mkdir -p build
	iverilog -g2012 -Wall -s pocband_cal -o $@ $<

unit:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff

tone: all layout
	signoff sim signoff/pocband.toml tone --corner tt_1v80_27c

ring: all layout
	signoff sim signoff/pocband.toml ring --corner tt_1v80_27c

clean:
	rm -rf build

plots:
	$(PYTHON) tools/plots.py

layout:
	mkdir -p build/layout
	rm -f build/layout/pocband_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pocband_core.tcl > build/layout/magic.log
	test -s build/layout/pocband_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/png.py build/layout/pocband_core.gds doc/layout_core.png
