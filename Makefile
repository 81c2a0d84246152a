PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := th_stage
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/th_stage_bias.spice
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard sokbern/*.py sokbern/cells/*.py) $(wildcard tests/cases/gmid/*.csv)
REPORT := build/sizing/report.txt
MODEL := build/va/bernoulli_noise.osdi

.PHONY: all check test signoff gmid size benchmark clean

all: $(REPORT) $(SPICE) $(GDS) $(MODEL)

$(REPORT): $(SOURCES)
	$(PYTHON) -m sokbern size --out $@

size: $(REPORT)

build/spice/th_stage.spice: $(SOURCES)
	$(PYTHON) -m sokbern netlist th_stage $@

build/spice/th_stage_bias.spice: $(SOURCES)
	$(PYTHON) -m sokbern netlist th_stage_bias $@

build/gds/th_stage.gds: $(SOURCES)
	$(PYTHON) -m sokbern.cells.th_stage_layout $@

build/va/bernoulli_noise.va: $(SOURCES)
	$(PYTHON) -m sokbern.verilog_a $@

$(MODEL): build/va/bernoulli_noise.va
	openvaf $< -o $@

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
	@status=0; signoff run signoff/sokbern.toml || status=$$?; \
	echo "==== signoff/pending"; cat signoff/pending; \
	echo "==== tests/misses.md"; cat tests/misses.md; \
	exit $$status

benchmark: all
	$(PYTHON) -m sokbern.benchmark

clean:
	rm -rf build
