PYTHON ?= python3
VENV := .venv
RUN := $(VENV)/bin/python
SOURCES := $(wildcard ovtl/*.py) $(wildcard cells/*.toml) tech/rules.toml

.PHONY: all views install check test clean

timed = start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; echo "== $(1) took $$(($$(date +%s) - start)) s"; exit $$status

all: views install

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

views: build/views.stamp

build/views.stamp: $(VENV)/ready $(SOURCES)
	$(RUN) -m ovtl.layout --out build/gds
	$(RUN) -m ovtl.circuit --out build/cdl
	$(RUN) -m ovtl.lef --gds build/gds --out build/lef
	$(RUN) -m ovtl.verilog --out build/verilog
	touch $@

# copy the committed views in place
install: views
	mkdir -p cdl lef verilog
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: $(VENV)/ready
	$(RUN) -m pytest -q tests

check: views $(VENV)/ready
	@$(call timed,tests,$(RUN) -m pytest -q tests)
	@$(call timed,signoff run,signoff run signoff/ovtl_hv.toml)

clean:
	rm -rf build
