PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1
CI_CELLS := sg13g2_dfrbp_1
LIBRARY := plover_typ_1p20V_25C
CI_LIBRARY := plover_ci_typ_1p20V_25C
CI_CONSTRAINTS := setup_rising:rise

.PHONY: all nominal test ci-sample refine bench clean

all: nominal

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# NOMINAL LIBRARY
# The planted faults of signoff/nominal.toml rebuild and check the CI sample, so it comes first.
nominal: $(VENV)/installed ci-sample
	$(PY) -m plover characterise --cells $(CELLS) --library $(LIBRARY) \
		--out lib/$(LIBRARY).lib --jobs $(JOBS)
	$(PY) -m plover unseen --library lib/$(LIBRARY).lib --cells $(CELLS) \
		--report build/reports/unseen_$(LIBRARY).csv \
		--summary reports/unseen_$(LIBRARY).md --jobs $(JOBS)
	$(PY) -m plover ccs --library lib/$(LIBRARY).lib --cells $(CELLS) --check charge \
		--report build/reports/ccs_charge_$(LIBRARY).csv --summary reports/ccs_charge_$(LIBRARY).md \
		--jobs $(JOBS)
	$(PY) -m plover ccs --library lib/$(LIBRARY).lib --cells $(CELLS) --check playback \
		--report build/reports/ccs_playback_$(LIBRARY).csv \
		--summary reports/ccs_playback_$(LIBRARY).md --jobs $(JOBS)
	$(PY) -m plover constraints --library lib/$(LIBRARY).lib --cells $(CELLS) --points sample \
		--report build/reports/constraints_$(LIBRARY).csv \
		--summary reports/constraints_$(LIBRARY).md --jobs $(JOBS)
	$(PY) -m plover constraints --library lib/$(LIBRARY).lib --cells $(CELLS) --points corners \
		--report build/reports/constraint_corners_$(LIBRARY).csv \
		--summary reports/constraint_corners_$(LIBRARY).md --jobs $(JOBS)
	$(PY) -m plover receiver --library lib/$(LIBRARY).lib --cells $(CELLS) \
		--report build/reports/receiver_$(LIBRARY).csv --summary reports/receiver_$(LIBRARY).md \
		--jobs $(JOBS)
	$(PY) -m plover sta --library lib/$(LIBRARY).lib --cells $(CELLS) \
		--report build/reports/sta_$(LIBRARY).csv --summary reports/sta_$(LIBRARY).md --jobs $(JOBS)
	$(PY) -m plover map --libraries lib/$(LIBRARY).lib lib/ci/$(CI_LIBRARY).lib \
		--summary reports/mapping_$(LIBRARY).md
	signoff run signoff/nominal.toml
	$(PY) -m plover.report.histograms build/signoff/nominal/models/reference.typ.csv \
		--library lib/$(LIBRARY).lib --jobs $(JOBS) \
		--markdown reports/kit_error_$(LIBRARY).md --plot reports/kit_error_$(LIBRARY).png \
		--run "signoff run signoff/nominal.toml"
	@echo "library written to lib/$(LIBRARY).lib"

# TESTS
test: $(VENV)/installed
	$(PY) -m pytest -q

# CI SAMPLE, built afresh by .ci/run and judged beside the committed library
ci-sample: $(VENV)/installed
	$(PY) -m plover characterise --cells $(CI_CELLS) --library $(CI_LIBRARY) --config ci \
		--constraints $(CI_CONSTRAINTS) --out build/lib/ci/$(CI_LIBRARY).lib --jobs $(JOBS)

# Commits the CI sample after a change to the generator.
lib/ci/$(CI_LIBRARY).lib: ci-sample
	cp build/lib/ci/$(CI_LIBRARY).lib $@

# GRID REFINEMENT, recorded in the cell cards
refine: $(VENV)/installed
	$(PY) -m plover refine --cells $(CELLS) --log reports/grid_$(LIBRARY).txt --jobs $(JOBS)
	$(PY) -m plover refine --tables constraint --cells $(CELLS) \
		--log build/reports/constraint_grid_$(LIBRARY).txt --jobs $(JOBS)
	$(PY) -m plover refine --tables receiver --cells $(CELLS) \
		--log build/reports/receiver_grid_$(LIBRARY).txt --jobs $(JOBS)

# AGAINST names the bench report of another commit, run just before on the same machine.
bench: $(VENV)/installed
	$(PY) -m plover bench --cell sg13g2_dfrbp_1 --report reports/bench_sg13g2_dfrbp_1.txt \
		$(if $(AGAINST),--against $(AGAINST)) --jobs $(JOBS)

clean:
	rm -rf build
