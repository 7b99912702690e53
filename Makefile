# volinv flow, one block at a time
PYTHON ?= python3
BLOCK ?= betaref
RECORD ?= designs/$(BLOCK).toml
CELL ?= volinv_$(BLOCK)
CONFIG ?= signoff/$(BLOCK).toml
PREDICTION_REPORT ?= $(if $(filter betaref,$(BLOCK)),doc/prediction_report.md,doc/$(BLOCK)_prediction_report.md)
VOLINV = $(PYTHON) -m volinv
CORES := $(shell nproc)
WORKERS ?= $(CORES)
FIT_CASES := --corners tt ss ff sf fs --temps -40 27 125
PYTHON312 ?=
CACE_VENV := .venv-cace
CACE_VERSION := 2.13.0
PEX_VENV := .venv-pex
KPEX_VERSION := 0.11.1
KPEX ?= $(PEX_VENV)/bin/kpex
GDS ?= build/gds/$(CELL).gds
# the reference's trim table comes first for the blocks that are trimmed
TRIMMED := $(filter betaref,$(BLOCK))
SIZING_REPORT ?= $(if $(filter betaref,$(BLOCK)),doc/sizing_report.md,doc/$(BLOCK)_sizing_report.md)
LVS_DIR ?= build/lvs
SUMMARY = $(VOLINV) summary --block $(BLOCK) --record $(RECORD) --codes data/trim/codes.csv --gds $(GDS) \
  --prediction doc/prediction_report.md
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
KIT_LVS := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py
TOOLS := ngspice xschem klayout magic signoff patch openvaf
KIT_FOLDERS := ngspice xschem klayout magic

# The kit's PCell library writes one fixed file in the temp folder and deletes it as it loads, so two
# KLayout runs that start together (signoff builds its faults side by side) each need a temp folder.
OWN_TMP = mkdir -p $(CURDIR)/build/tmp && TMPDIR=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX)

.PHONY: install design design-start summary fit fit-timing predict trim cace crossings temperature-study size write benches layout views pex pex-again extraction-report lvs-klayout layout-rules lef characterize datasheet veriloga signoff test clean

# install checks the tools and the kit before pip touches anything
install:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	  test -z "$$missing" || { echo "install: missing tools:$$missing" >&2; exit 1; }
	@for folder in $(KIT_FOLDERS); do test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/$$folder || \
	  { echo "install: no kit at $(PDK_ROOT)/ihp-sg13g2 (libs.tech/$$folder is missing)" >&2; exit 1; }; done
	@$(PYTHON) -c 'import sys; print(f"install: volinv goes into {sys.executable}, Python {sys.version.split()[0]}")'
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "install: volinv needs Python 3.11 or newer")'
	$(PYTHON) -m pip install --quiet -e .
	@mkdir -p $(HOME)/.xschem
	@PYTHON312="$(PYTHON312)" sh scripts/venvs.sh \
	  $(CACE_VENV) cace $(CACE_VERSION) cace "make characterize will run plain ngspice" \
	  $(PEX_VENV) klayout-pex $(KPEX_VERSION) kpex "make pex will extract with Magic"

# design-start stamps the start of the run, since fit writes its report before size writes the record
design: design-start fit size views predict
	$(SUMMARY) --since build/design.start

design-start:
	@mkdir -p build && touch build/design.start

# make summary counts the last make design as the run, where one has left its stamp
summary:
	$(SUMMARY) $(if $(wildcard build/design.start),--since build/design.start)

fit:
	$(VOLINV) fit $(FIT_CASES) --workers $(WORKERS) --out data/ekv/sg13_hv.csv \
	  --report doc/fit_report.md

fit-timing:
	@mkdir -p build/fit-timing
	@for workers in $(CORES) 1; do \
	  $(VOLINV) fit $(FIT_CASES) --workers $$workers \
	    --out build/fit-timing/sg13_hv.csv --build build/fit-timing/runs > build/fit-timing/workers_$$workers.log \
	    || exit 1; \
	  tail -n 1 build/fit-timing/workers_$$workers.log | sed "s/\$$/ on $$workers workers/"; \
	done

predict:
	$(VOLINV) predict --block $(BLOCK) --record $(RECORD) --table data/ekv/sg13_hv.csv --report $(PREDICTION_REPORT) \
	  --workers $(WORKERS)

size:
	$(VOLINV) size --block $(BLOCK) --table data/ekv/sg13_hv.csv --out $(RECORD) --report $(SIZING_REPORT) \
	  $(if $(filter betaref,$(BLOCK)),,--workers $(WORKERS))

write:
	@mkdir -p $(HOME)/.xschem
	$(VOLINV) write --block $(BLOCK) --record $(RECORD)

trim:
	$(VOLINV) trim --block $(BLOCK) --record $(RECORD) --out data/trim/codes.csv --workers $(WORKERS)

benches: $(if $(TRIMMED),trim)
	$(VOLINV) benches --block $(BLOCK) $(RECORD)

layout:
	@mkdir -p build/gds
	$(OWN_TMP) $(VOLINV) layout --block $(BLOCK) --record $(RECORD) --gds $(GDS)

views: write benches cace layout pex

cace: $(if $(TRIMMED),trim)
	$(VOLINV) cace --block $(BLOCK) --record $(RECORD)

characterize:
	$(VOLINV) characterize --block $(BLOCK) --record $(RECORD) --workers $(WORKERS) $(CHARACTERIZE_FLAGS)

PEX_EXTRACT = $(VOLINV) pex extract --gds $(GDS) --schematic netlist/$(CELL).spice --cell $(CELL) \
  --out-dir build/pex --kpex $(KPEX) --threads $(WORKERS)

# pex remakes the schematic and layout first, so that signoff and every planted fault see one build
pex: write layout
	$(PEX_EXTRACT)

# pex-again remakes the schematic, layout and extraction with the extractor that the last make pex chose, so
# that a planted fault's copy is judged on the same extractor as the clean run
pex-again: write layout
	$(PEX_EXTRACT) --repeat

extraction-report:
	$(VOLINV) pex report --gds $(GDS) --schematic netlist/$(CELL).spice --cell $(CELL) \
	  --out-dir build/pex --signoff build/signoff/$(BLOCK)/report.json --out doc/extraction.md

# run_lvs.py exits with 0 on a mismatch, so the verdict is read from its log
lvs-klayout:
	@test -f $(GDS) || { echo "lvs-klayout: no layout at $(GDS); run make layout"; exit 1; }
	@mkdir -p $(LVS_DIR)
	$(VOLINV) cdl --block $(BLOCK) --record $(RECORD) --out $(LVS_DIR)/$(CELL).cdl
	$(OWN_TMP) python3 $(KIT_LVS) --layout=$(GDS) --netlist=$(LVS_DIR)/$(CELL).cdl --run_dir=$(LVS_DIR)/run \
	  --topcell=$(CELL) > $(LVS_DIR)/lvs.log 2>&1 || { tail -n 20 $(LVS_DIR)/lvs.log; exit 1; }
	@grep -o 'Comparison mode: [^|]*[^| ]' $(LVS_DIR)/lvs.log | tee $(LVS_DIR)/match.txt | sed 's/^/lvs-klayout: /'
	@grep -q '^Comparison mode: PASS (netlists match)' $(LVS_DIR)/match.txt || \
	  { echo "lvs-klayout: $(GDS) does not match $(LVS_DIR)/$(CELL).cdl, see $(LVS_DIR)/run"; exit 1; }

layout-rules:
	$(OWN_TMP) $(VOLINV) layout-rules --block $(BLOCK) --record $(RECORD) --gds $(GDS)

# make lef writes the built abstract only, so that signoff's rebuilt check compares it with the one in lef/.
# After a change of the layout, copy build/lef/$(CELL).lef to lef/ and commit it.
lef:
	@mkdir -p build/lef
	$(VOLINV) lef --block $(BLOCK) --record $(RECORD) --gds $(GDS) --out build/lef/$(CELL).lef

datasheet:
	$(VOLINV) datasheet --block $(BLOCK) --workers $(WORKERS)

crossings:
	$(VOLINV) crossings --block $(BLOCK)

temperature-study:
	$(VOLINV) temperature-study --block $(BLOCK) --record $(RECORD) --workers $(WORKERS)

# An old library is removed first, so that a model that fails to compile leaves none behind
veriloga: MODEL_VA = veriloga/$(CELL).va
veriloga: MODEL_OSDI = build/veriloga/$(CELL).osdi
veriloga:
	@command -v openvaf >/dev/null || { echo "veriloga: openvaf is not on the PATH" >&2; exit 1; }
	@test -f $(MODEL_VA) || { echo "veriloga: no model at $(MODEL_VA); run volinv veriloga --block $(BLOCK)" >&2; exit 1; }
	@mkdir -p $(dir $(MODEL_OSDI))
	@rm -f $(MODEL_OSDI)
	openvaf $(MODEL_VA) -o $(MODEL_OSDI)

signoff:
	signoff run $(CONFIG)

# Tests that share a costly fixture carry one xdist_group, which loadgroup keeps on one worker
test:
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadgroup

clean:
	rm -rf build spec
