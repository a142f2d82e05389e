# HAUSH build: leaf netlists from xschem, the controller for d_cosim, tests and sign-off

CELLS := haush_path haush_ota haush_cmfb haush_bias haush_trim haush_preamp haush_latch haush_drv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := haush_ota haush_cmfb
CONFIGS := haush $(DRAWN)

.PHONY: all analog python netlists rtl model layouts extracted pictures flow test test-rtl test-flops test-datasheet test-model test-flow top crossings signoff datasheet clean

all: analog flow

# everything but the controller's flow, which the whole-circuit benches don't need
analog: python netlists rtl model layouts extracted

# Python packages that the measurements, the model and the datasheet import
PYTHON_PACKAGES := numpy scipy==1.17.1 matplotlib==3.11.2

python: build/python.stamp

build/python.stamp: Makefile
	@mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore $(PYTHON_PACKAGES)
	@touch $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and parallel starts need the memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

layouts: $(DRAWN:%=build/layout/%.gds)

# Magic exits 0 even when its script stops on an error, so the old GDS is
# removed first and must reappear
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

# Each analog configuration judges one drawn leaf with the other beside it as
# extracted by sign-off, so both extractions must exist before any bench runs.
extracted: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "no $@"; exit 1; }

pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

rtl: build/rtl/haush_ctrl.vvp

build/rtl/haush_ctrl.vvp: rtl/haush_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# real-number model with its stimulus player, for the model benches
model: build/model/haush_model_bench

build/model/haush_model_bench: model/haush_model.sv model/haush_model_bench.sv
	@mkdir -p build/model
	verilator --binary --timing -j 2 -Wno-fatal --Mdir build/model/verilated --top-module haush_model_bench \
	  -o $(CURDIR)/$@ $^ > build/model/verilate.log 2>&1 || { tail -20 build/model/verilate.log; exit 1; }

test: python test-rtl test-flops test-datasheet test-model test-flow

test-rtl: build/rtl/haush_ctrl_tb.vvp
	vvp -n $<

# a plain synthesis must keep all three copies of every flip-flop
test-flops:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/count_flops.log -c tests/rtl/count_flops.tcl

test-datasheet: python
	python3 -m unittest tests/datasheet/test_datasheet.py

test-model: python model
	python3 -m unittest tests/model/test_measure.py tests/model/test_model.py

build/rtl/haush_ctrl_tb.vvp: rtl/haush_ctrl.sv tests/rtl/haush_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the stock OpenROAD flow on haush_ctrl: its reports, which the flow bench
# reads, and its standard-cell netlist and standby view for the standby bench
flow: build/flow/haush_ctrl.rpt build/flow/haush_ctrl_standby.spice

build/flow/haush_ctrl.rpt: rtl/haush_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)
	sh flow/run.sh

# the standby bench's view of the routed controller, written by the same run
build/flow/haush_ctrl_standby.spice: build/flow/haush_ctrl.rpt
	@test -s $@ || { echo "no $@ from the flow"; exit 1; }

test-flow: python
	python3 -m unittest tests/flow/test_figures.py tests/flow/test_standby.py

# main job: the whole circuit from power-down release at the typical corner
top: analog
	signoff sim signoff/haush.toml top --corner tt

# crossed corners, run outside CI; the README quotes build/crossings/spec/table.md
CROSSINGS := ss_hot,ss_cold_rclow,ff_cold,ff_hot_low,ff_hot_rchigh,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high
JOBS ?= 8

crossings: analog
	signoff sim -j $(JOBS) --samples 0 --out build/crossings benches/crossings.toml ota stability startup top --corner $(CROSSINGS)

signoff: all
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# datasheet and its curves from a sign-off run; DATASHEET_FLAGS=--partial writes
# curves whose data the run lacks as missing, in place of failing
RUN ?= build/signoff/haush

datasheet: python
	python3 doc/datasheet.py $(RUN) $(DATASHEET_FLAGS)

clean:
	rm -rf build
