VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
CELLS ?= ks_sync2r_1 ks_rstsync2_1
CORNERS ?= typ_1p20V_25C slow_1p08V_125C

export PDK = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

STAMP := $(VENV)/.stamp
SOURCES := $(wildcard kiln_sync/*.py)
CHARACTERISER := $(wildcard kiln_sync/characterise/*.py)
BUILT := $(foreach cell,$(CELLS),build/gds/$(cell).gds $(foreach view,cdl lef v,build/cells/$(cell)/$(cell).$(view)))
COMMITTED := $(foreach cell,$(CELLS),$(foreach view,cdl lef v,cells/$(cell)/$(cell).$(view)))
LIBS := $(foreach corner,$(CORNERS),build/lib/kiln_sync_$(corner).lib)

.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PHONY: all views test signoff benchmark clean

all: $(STAMP) $(BUILT) $(LIBS)

# the committed views are these generated files, copied in after a change;
# sign-off's rebuilt check compares the two. The Verilog takes its delays from
# the committed typical Liberty, so the Liberty goes in first and make starts again.
# No rule writes below cells/ otherwise: extraction reads the committed schematic,
# and a rule that copied it there would hide a stale one from the rebuilt check.
views: $(BUILT) $(LIBS)
	@mkdir -p lib
	cp $(LIBS) lib/
	$(MAKE) $(BUILT)
	$(foreach view,$(COMMITTED),mkdir -p $(dir $(view)) && cp build/$(view) $(view) &&) true

# kiln_sync itself is never installed, because sign-off builds in a copy of
# the tree and an installed package would import the original sources there.
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install --disable-pip-version-check --no-input -r $(VENV)/requirements.txt
	touch $@

# layout
build/gds/%.gds: $(SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m kiln_sync gds $* $@

# views, built below build/
build/cells/%.cdl: $(SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m kiln_sync cdl $(notdir $*) $@

build/cells/%.lef: build/gds/$$(notdir $$*).gds $(SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m kiln_sync lef $(notdir $*) $< $@

build/cells/%.v: $(SOURCES) $(CHARACTERISER) $(wildcard lib/*.lib) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m kiln_sync verilog $(notdir $*) $@

# characterisation, on the netlist that sign-off's own extraction writes
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/kiln_sync.toml $*

build/char/%.json: build/extracted/$$(notdir $$*).spice build/cells/$$(notdir $$*)/$$(notdir $$*).lef $(CHARACTERISER) | $(STAMP)
	$(PYTHON) -m kiln_sync.characterise run $(notdir $*) $(patsubst %/,%,$(dir $*)) --netlist $< \
		--lef build/cells/$(notdir $*)/$(notdir $*).lef --out $@ --folder build/char/$*

build/lib/kiln_sync_%.lib: $$(foreach cell,$$(CELLS),build/char/$$*/$$(cell).json) $(CHARACTERISER) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m kiln_sync.characterise liberty $* $@ $(filter %.json,$^)

# runs and CPU seconds of a characterisation from scratch, a cell and corner and in all
benchmark: $(foreach cell,$(CELLS),build/extracted/$(cell).spice build/cells/$(cell)/$(cell).lef) | $(STAMP)
	rm -rf build/benchmark
	$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(PYTHON) -m kiln_sync.characterise run $(cell) $(corner) \
		--netlist build/extracted/$(cell).spice --lef build/cells/$(cell)/$(cell).lef \
		--out build/benchmark/$(corner)/$(cell).json --folder build/benchmark/$(corner)/$(cell) &&)) true
	$(PYTHON) -m kiln_sync.characterise benchmark $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/benchmark/$(corner)/$(cell).json))

# the tests read the layout, views and extracted netlists built here and build none of them;
# one worker a core of the affinity, each test file on one worker so that its module fixtures run once
TEST_WORKERS ?= $(shell nproc)
test: $(STAMP) $(BUILT) $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

signoff: all
	signoff run signoff/kiln_sync.toml

clean:
	rm -rf build
