# Venra read data slice

PYTHON ?= python3
CORNER ?= tt

# Wire factors of the delay-line and sampler cells, as sign-off sets them
export WIRE_DELAY ?= 2
export WIRE_SAMPLER ?= 2

XSCHEM = xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all setup cells test lane model strobe-path delay-lines delay-full receiver data-path gate deserializer sampler plots signoff pending wire-loads crossed-corners ibis ibis-file clean

all: cells

# Install the packages the benches and the model import
setup: build/.setup

build/.setup:
	@mkdir -p build
	$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, pytest, pyibisami" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest pyibis-ami
	@for tool in ngspice xschem tclsh; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@touch $@

# Netlist the leaf cells
cells: build/.setup $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/asap7/nfet.sym cells/asap7/pfet.sym cells/asap7/wire_cap.sym | build/cells
	@mkdir -p "$$HOME/.xschem"
	$(XSCHEM) -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -n -i 'IS MISSING' $@ || { echo "$@: a symbol is missing" >&2; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# Unit tests and block checks
test: cells
	$(PYTHON) -m pytest tests -q

# Benches at one corner
lane: cells logic-build
	tclsh benches/lane.tcl $(CORNER)

model: cells logic-build
	tclsh benches/model.tcl $(CORNER)

strobe-path: cells
	tclsh benches/strobe_path.tcl $(CORNER)

delay-lines: cells
	tclsh benches/delay_line.tcl dqs_delay $(CORNER)
	tclsh benches/delay_line.tcl dq_deskew $(CORNER)

delay-full: cells
	tclsh benches/delay_line.tcl dqs_delay $(CORNER) --full
	tclsh benches/delay_line.tcl dq_deskew $(CORNER) --full

receiver: cells
	tclsh benches/receiver.tcl $(CORNER)

data-path: cells
	tclsh benches/data_path.tcl $(CORNER)

gate: cells
	tclsh benches/dqs_gate.tcl $(CORNER)

sampler: cells
	tclsh benches/sampler.tcl $(CORNER)

deserializer: cells
	tclsh benches/deserializer.tcl $(CORNER)

# Each block's bench at the crossed corners and their nearest of tt, ss and ff, results in doc/crossed_corners.csv
# The seeded delay-line runs take seven ngspice processes at once, as in sign-off.
CROSSED_BENCHES ?= receiver,sampler,dqs_gate,strobe_path,dqs_delay,dqs_delay_short,dq_deskew,dq_deskew_short,data_path,deserializer
CROSSED_CORNERS ?= tt,ss,ff,ss_cold,ff_hot_low,ss_passive_low,ff_passive_high,vddq_high,vddq_low
CROSSED_SLOTS ?= 7
crossed-corners: cells
	tclsh benches/crossed_corners.tcl --benches=$(CROSSED_BENCHES) --corners=$(CROSSED_CORNERS) --slots=$(CROSSED_SLOTS)

ibis: cells
	tclsh benches/ibis.tcl $(CORNER)

# Regenerate ibis/venra.ibs from the sweeps at tt, ss and ff
ibis-file: cells
	for corner in tt ss ff; do tclsh benches/ibis.tcl $$corner || exit 1; done
	$(PYTHON) ibis/venra_ibis.py write --typ build/ibis/tt/tables.json --min build/ibis/ss/tables.json \
		--max build/ibis/ff/tables.json --out ibis/venra.ibs

# Build, run and lint the logic
LOGIC_RTL := rtl/read_fifo.sv rtl/trainer.sv rtl/venra_logic.sv

.PHONY: logic-build logic logic-cases logic-timing flow lint centre-sweep

logic-build:
	tclsh benches/logic.tcl --build

logic:
	tclsh benches/logic.tcl

# Regenerate the synthetic and the random-skew cases from their committed tables
logic-cases:
	$(PYTHON) tb/make_cases.py tests/cases/logic
	$(PYTHON) tb/make_skew_cases.py tests/cases/logic

# Train the RTL on a skew grid and random skews on make model's tables at every corner
CENTRE_RANDOM ?= 1000
CENTRE_GRID ?= 0.1
centre-sweep: logic-build
	$(PYTHON) -m model.centre_sweep --run build/model --trainer build/logic/tb_train.vvp --random $(CENTRE_RANDOM) --grid $(CENTRE_GRID) --jobs 4

# Synthesise on the slow asap7 cells and print each clock's setup slack and the measured derate
logic-timing:
	tclsh benches/logic_timing.tcl

# Place and route on asap7 and time the routed design at the slow and fast corners
flow:
	tclsh benches/flow.tcl

lint:
	verilator --lint-only -Wall --top-module venra_logic $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -q -e '.*' -l build/logic/lint_yosys.log -p "read_slang -Weverything -Werror $(LOGIC_RTL); synth -top venra_logic"

# Committed plots, the release ones from the sign-off results in RUN
RUN ?= build/signoff/venra/spec
RUN_NAME ?= sign-off run in $(RUN)
plots:
	$(PYTHON) -m model.channel --plot doc/channel_loss.png
	$(PYTHON) -m doc.plots.sampler_eye --run $(RUN) --corner ss --name "$(RUN_NAME)" --out doc/sampler_eye_ss.png
	$(PYTHON) -m doc.plots.bathtub --run $(RUN) --corners ss,tt,ff --name "$(RUN_NAME)" --out doc/bathtub.png
	$(PYTHON) -m doc.plots.training_trace --run $(RUN) --corner ss --name "$(RUN_NAME)" --out doc/training_trace_ss.png
	$(PYTHON) -m doc.plots.skew_margins --run $(RUN) --corners ss,tt,ff --name "$(RUN_NAME)" --out doc/skew_margins.png

# Sign-off
pending:
	@cat signoff/pending

signoff: cells
	signoff run signoff/venra.toml

# Rerun the whole sign-off at wire factor 1 in a copy of the tree and record every row and figure
# The record is written whatever the verdict, so the rows that fail at factor 1 stay on file.
# The planted faults are left out (--only spec), because none of them depends on the wire factors.
WIRE_COPY = build/wire_factor_1
wire-loads:
	rm -rf $(WIRE_COPY) && mkdir -p $(WIRE_COPY)
	git ls-files -z | xargs -0 cp -a --parents -t $(WIRE_COPY)
	echo "make wire-loads at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" > $(WIRE_COPY)/source.txt
	$(MAKE) -C $(WIRE_COPY) cells logic-build
	cd $(WIRE_COPY) && { signoff run signoff/venra.toml --only spec -D wire_delay=1 -D wire_sampler=1 > signoff.log 2>&1; echo $$? > signoff.status; }
	tail -n 1 $(WIRE_COPY)/signoff.log
	$(PYTHON) benches/record_run.py record $(WIRE_COPY)/build/signoff/venra doc/wire_factor_1.csv --factor 1 \
		--source "$$(cat $(WIRE_COPY)/source.txt)"

clean:
	rm -rf build
