PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

ARRAYS := $(foreach bits,2 3 4 5,b_array_$(bits))
DISCRIMINATOR := build/spice/discriminator.spice build/spice/discriminator_bias.spice build/spice/discriminator_open.spice
CELLS := th_stage th_stage2 discriminator $(ARRAYS)
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/th_stage_bias.spice build/spice/th_stage2_bias.spice \
	$(DISCRIMINATOR)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SOURCES := $(wildcard sokbern/*.py sokbern/cells/*.py) $(wildcard tests/cases/gmid/*.csv)
REPORT := build/sizing/report.txt
MODEL := build/va/bernoulli_noise.osdi

.PHONY: all check test signoff gmid size benchmark ring clean

all: $(REPORT) $(SPICE) $(GDS) $(LEF) $(MODEL)

$(REPORT): $(SOURCES)
	$(PYTHON) -m sokbern size --out $@

size: $(REPORT)

build/spice/th_stage.spice: $(SOURCES)
	$(PYTHON) -m sokbern netlist th_stage $@

build/spice/th_stage_bias.spice: $(SOURCES)
	$(PYTHON) -m sokbern netlist th_stage_bias $@

build/gds/th_stage.gds: $(SOURCES)
	$(PYTHON) -m sokbern.cells.th_stage_layout $@

build/lef/th_stage.lef: build/gds/th_stage.gds $(SOURCES)
	$(PYTHON) -m sokbern.cells.lef $< th_stage $(shell $(PYTHON) -c 'from sokbern.cells.th_stage import PORTS; print(*PORTS)') --out $@

build/spice/discriminator.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.discriminator netlist $@

build/spice/discriminator_bias.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.discriminator bias $@

build/spice/discriminator_open.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.discriminator open $@

build/gds/discriminator.gds: $(SOURCES)
	$(PYTHON) -m sokbern.cells.discriminator_layout $@

build/lef/discriminator.lef: build/gds/discriminator.gds $(SOURCES)
	$(PYTHON) -m sokbern.cells.lef $< discriminator $(shell $(PYTHON) -c 'from sokbern.cells.discriminator import PORTS; print(*PORTS)') --out $@

build/spice/th_stage2.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.th_stage2 netlist $@

build/spice/th_stage2_bias.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.th_stage2 bias $@

build/gds/th_stage2.gds: $(SOURCES)
	$(PYTHON) -m sokbern.cells.th_stage2_layout $@

build/lef/th_stage2.lef: build/gds/th_stage2.gds $(SOURCES)
	$(PYTHON) -m sokbern.cells.lef $< th_stage2 $(shell $(PYTHON) -c 'from sokbern.cells.th_stage2 import PORTS; print(*PORTS)') --out $@

build/spice/b_array_%.spice: $(SOURCES)
	$(PYTHON) -m sokbern.cells.array netlist $* $@

build/lef/b_array_%.lef: build/gds/b_array_%.gds $(SOURCES)
	$(PYTHON) -m sokbern.cells.lef $< b_array_$* $(shell $(PYTHON) -c 'from sokbern.cells.array import ports; print(*ports($*))') --out $@

build/gds/b_array_%.gds: $(SOURCES)
	$(PYTHON) -m sokbern.cells.array layout $* $@ --report build/array/b_array_$*.txt

build/va/bernoulli_noise.va: $(SOURCES)
	$(PYTHON) -m sokbern.verilog_a $@

$(MODEL): build/va/bernoulli_noise.va
	openvaf $< -o $@

ring: $(GDS)
	@for cell in $(CELLS); do $(PYTHON) -m sokbern.cells.ring_check build/gds/$$cell.gds $$cell || exit 1; done

gmid:
	$(PYTHON) -m sokbern gmid --out tests/cases/gmid

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/sokbern.toml

check:
	rm -rf build
	$(MAKE) all
	$(PYTHON) -m pytest -q
	$(MAKE) ring
	@status=0; signoff run signoff/sokbern.toml || status=$$?; \
	echo "==== signoff/pending"; cat signoff/pending; \
	echo "==== tests/misses.md"; cat tests/misses.md; \
	exit $$status

benchmark: all
	$(PYTHON) -m sokbern.benchmark

clean:
	rm -rf build
