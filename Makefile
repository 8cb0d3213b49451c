PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python
SOURCES := $(wildcard ovtl/*.py) $(wildcard cells/*.toml) tech/rules.toml
CHARACTERISER := ovtl/char.py ovtl/char_crtl.py ovtl/spice.py ovtl/study/search.py ovtl/study/worstcase.py \
	benches/crtl.py $(wildcard ovtl/templates/*.j2) signoff/ovtl_hv.limits.toml
STATIC := ovtl/study/static_cg.py ovtl/study/static_cg.toml ovtl/row.py ovtl/layout.py cells/ovtl_invx1.toml tech/rules.toml
DATASHEET := ovtl/datasheet.py ovtl/verilog.py ovtl/cells.py ovtl/crtl.py $(wildcard cells/*.toml) $(wildcard lib/*.lib) \
	$(wildcard lef/*.lef) doc/datasheets/figures.csv signoff/ovtl_hv.toml signoff/ovtl_hv.limits.toml

.PHONY: all views extract liberty verilog install datasheets figures check test clean

timed = start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; echo "== $(1) took $$(($$(date +%s) - start)) s"; exit $$status

# the pages read the committed Liberty files, so they are written after install has copied them in place
all: verilog install build/static.stamp
	$(MAKE) datasheets

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

views: build/views.stamp
extract: build/extracted.stamp build/static.stamp
liberty: build/lib.stamp
verilog: build/verilog.stamp

build/views.stamp: $(VENV)/ready $(SOURCES)
	$(RUN) -m ovtl.layout --out build/gds
	$(RUN) -m ovtl.circuit --out build/cdl
	$(RUN) -m ovtl.lef --gds build/gds --out build/lef
	touch $@

# extraction matches the layout against the committed CDL, as signoff run does; the kit's
# inverters are extracted too, for the kit comparison
KIT_CELLS := sg13g2_inv_1 sg13g2_inv_4

build/extracted.stamp: build/views.stamp
	signoff extract signoff/ovtl_hv.toml
	signoff extract signoff/ovtl_hv.toml $(KIT_CELLS)
	touch $@

# the static carry-generate of bench compare_cg4, a study that is no cell of the library
build/static.stamp: $(VENV)/ready $(STATIC)
	$(RUN) -m ovtl.study.static_cg --out build/static
	signoff extract signoff/static_cg.toml
	touch $@

build/lib.stamp: build/extracted.stamp $(CHARACTERISER)
	$(RUN) -m ovtl.char --out build/lib --runs build/char
	touch $@

build/verilog.stamp: build/lib.stamp ovtl/verilog.py
	$(RUN) -m ovtl.verilog --liberty build/lib/ovtl_hv_tt.lib --out build/verilog
	touch $@

# copy the committed views in place
install: verilog
	mkdir -p cdl lef lib verilog
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

datasheets: build/datasheets.stamp

build/datasheets.stamp: build/views.stamp $(DATASHEET)
	$(RUN) -m ovtl.datasheet --out doc/datasheets
	touch $@

# the spec table of the last signoff run, which the pages quote, with the run named in its first line
SPEC_TABLE := build/signoff/ovtl_hv/spec/values.csv

figures:
	@test -f $(SPEC_TABLE) || { echo "no $(SPEC_TABLE): run signoff run signoff/ovtl_hv.toml first" >&2; exit 1; }
	{ echo "# copied by make figures from $(SPEC_TABLE) of signoff run signoff/ovtl_hv.toml at commit $$(git rev-parse --short HEAD)"; \
	  cat $(SPEC_TABLE); } > doc/datasheets/figures.csv

test: $(VENV)/ready
	$(RUN) -m pytest -q tests

check: verilog build/static.stamp $(VENV)/ready
	@$(call timed,tests,$(RUN) -m pytest -q tests)
	@$(call timed,signoff run of the static carry-generate,signoff run signoff/static_cg.toml)
	@$(call timed,signoff run,signoff run signoff/ovtl_hv.toml)

clean:
	rm -rf build
