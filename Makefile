PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml %.rows.toml,$(wildcard signoff/*.toml))
BENCH ?= dc
CORNER ?= tt

LAYOUTS := sitbias_diamond sitbias_divider

.PHONY: all deps tables layout pictures test sim signoff crossings offset300 datasheet clean

all: tables layout

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

tables: build/gmid/nfet_tt.csv

build/gmid/nfet_tt.csv: sitbias/gmid.py sitbias/raw.py signoff/sitbias.limits.toml build/deps.stamp
	$(PYTHON) -m sitbias.gmid --limits signoff/sitbias.limits.toml --out build/gmid

layout: $(patsubst %,build/gds/%.gds,$(LAYOUTS))

build/gds/%.gds: layout/%.py build/deps.stamp
	$(PYTHON) layout/$*.py $@

pictures: layout
	$(PYTHON) layout/plot.py

datasheet: build/deps.stamp
	$(PYTHON) -m sitbias.datasheet --run build/signoff/sitbias --out doc

test: build/deps.stamp
	$(PYTHON) -m pytest -q tests

sim: tables layout
	signoff sim signoff/sitbias.toml $(BENCH) --corner $(CORNER)

signoff: tables layout
	@rm -f build/signoff-times.txt
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config $$(( $$(date +%s) - start ))" >> build/signoff-times.txt; \
	done

clean:
	rm -rf build

crossings: layout build/deps.stamp
	$(PYTHON) -m sitbias.crossings --config crossings/sitbias.toml --report doc/crossings.md

offset300: build/deps.stamp
	signoff sim signoff/sitbias.toml dc --corner tt --samples 300
