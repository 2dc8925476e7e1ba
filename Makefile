# KAUDET: build, main job and tests.
#   make pixel   the main job: the whole pixel on transistors at the typical corner, its figures
#                printed and doc/figures/pixel_tt.png drawn from that run
#   make test    what CI runs after the build: the measurement scripts' tests
#   make signoff every configuration in signoff/ through `signoff run`, whole
PYTHON ?= python3
SIGNOFF ?= signoff
RTL_VVP := build/rtl/kaudet_sar.vvp
PIXEL_RUN := build/signoff/kaudet.sim.pixel/spec/pixel/tt

.PHONY: all deps build rtl steps layout pixel plot test signoff clean
.DELETE_ON_ERROR:

all: build

# everything the benches need from source: the compiled logic, the pixel bench's step limits
# and the drawn core's GDS
build: rtl steps layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the logic's simulation view runs this compiled RTL through d_cosim (Icarus)
rtl: $(RTL_VVP)
$(RTL_VVP): rtl/kaudet_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn core (OTA, Cf and switch, DAC, bias) from the kit's PCells; build/layout/*.gds, and
# doc/figures/layout_core.png when PNG is given (make layout PNG=doc/figures/layout_core.png)
KLAYOUT ?= klayout
LAYOUT_GDS := $(addprefix build/layout/,kaudet_cfb.gds kaudet_ota.gds kaudet_dac.gds kaudet_bias.gds)
layout: $(LAYOUT_GDS)
# one run writes all four, and a run that fails leaves none of them up to date
$(LAYOUT_GDS) &: layout/kaudet_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/kaudet_core.py \
	  -rd out=build/layout $(if $(PNG),-rd png=$(PNG))

# the pixel bench's step-limit source (generated, see scripts/gen_steps.py)
STEPS := build/pixel/steps.inc
steps: $(STEPS)
$(STEPS): scripts/gen_steps.py
	$(PYTHON) scripts/gen_steps.py build/pixel

# signoff sim exits non-zero when a row misses; the run and its figure still finish, and the
# rows that miss are named before make stops with that status
pixel: deps build
	@status=0; $(SIGNOFF) sim signoff/kaudet.toml pixel --corner tt || status=$$?; \
	$(MAKE) --no-print-directory plot || exit 1; \
	if [ $$status -ne 0 ]; then \
	  echo "make pixel: run and figure done; signoff sim exited $$status, rows missed:"; \
	  grep '^| ' $(PIXEL_RUN)/../../table.md | grep -v '^| Row \|| met' || echo "  (see the table above)"; \
	fi; exit $$status

plot:
	$(PYTHON) scripts/pixel_plot.py $(PIXEL_RUN) doc/figures/pixel_tt.png

test: deps build
	$(PYTHON) -m pytest -q tests

signoff: deps build
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

clean:
	rm -rf build

# the logic's Icarus bench and reset test; the stock OpenROAD flow on it, in build/flow
.PHONY: logic flow
logic:
	bash tb/run.sh
flow:
	bash flow/run.sh

# the datasheet's plots (doc/figures/transfer_tt.png, loop_gain_tt.png, dac_tt.png) from the
# transfer, pm and dac runs at tt; datasheet-runs makes those runs first with signoff sim
.PHONY: datasheet-runs datasheet-plots
TRANSFER_RUN ?= build/signoff/kaudet.sim.transfer/spec/transfer/tt
PM_RUN ?= build/signoff/kaudet.sim.pm/spec/pm/tt
DAC_RUN ?= build/signoff/kaudet.sim.dac/spec/dac/tt
datasheet-runs: deps build
	$(SIGNOFF) sim signoff/kaudet.toml transfer --corner tt
	$(SIGNOFF) sim signoff/kaudet.toml pm --corner tt
	$(SIGNOFF) sim signoff/kaudet.toml dac --corner tt --samples 0
	$(MAKE) --no-print-directory datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --transfer $(TRANSFER_RUN) --pm $(PM_RUN) --dac $(DAC_RUN) \
	  --out doc/figures

# the datasheet's residual against offset (doc/figures/residual_tt.png) from the model bench's
# unseeded tt run: MODEL_RUN is its folder, RUN_NAME the run named in the title
MODEL_RUN ?= build/signoff/kaudet/spec/model/tt
RUN_NAME ?= model bench, tt, $(MODEL_RUN)
.PHONY: residual-plot
residual-plot:
	$(PYTHON) model/residual_plot.py --params $(MODEL_RUN)/model_parameters.json \
	  --run "$(RUN_NAME)" --out doc/figures/residual_tt.png

# ---- the model's sweeps, too long for CI (results in doc/sweeps.md) ----
# model-sweeps runs the model bench's 20 seeds at tt (block sigmas) and each corner unseeded
# without the whole pixel, then the numpy mismatch yield over MODEL_SEEDS pixels a corner and
# the detector-bias sweep. model-dac-check compares the 64 DAC codes simulated whole with the
# model's sum of single groups at tt. Each uses up to MODEL_JOBS cores.
MODEL_SEEDS ?= 1000
MODEL_JOBS ?= 3
MODEL_SIM := build/signoff/kaudet.sim.model/spec/model
SWEEPS := build/model_sweeps
.PHONY: model-sweeps model-dac-check

model-sweeps: deps build
	rm -rf $(SWEEPS) && mkdir -p $(SWEEPS)/seeds
	$(SIGNOFF) sim signoff/kaudet.toml model --corner tt --samples 20 -j $(MODEL_JOBS) --at agreement=0 || true
	for d in $(MODEL_SIM)/tt*sample_*; do \
	  test -f $$d/model_parameters.json && mkdir -p $(SWEEPS)/seeds/$$(basename $$d) && \
	  cp $$d/model_parameters.json $(SWEEPS)/seeds/$$(basename $$d)/; done; true
	@n=$$(ls $(SWEEPS)/seeds | wc -l); echo "$$n of 20 seeds gave parameters"; test $$n -eq 20
	for c in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/kaudet.toml model --corner $$c --samples 0 --at agreement=0; \
	  d=$$(ls -d $(MODEL_SIM)/$$c* | grep -v sample | head -1); \
	  test -f $$d/model_parameters.json || exit 1; \
	  mkdir -p $(SWEEPS)/$$c && cp $$d/model_parameters.json $$d/header.spice $$d/cells.spice $(SWEEPS)/$$c/; done
	$(PYTHON) model/sweeps.py sigmas $(SWEEPS)/seeds/* > $(SWEEPS)/sigmas.json
	cat $(SWEEPS)/sigmas.json
	$(PYTHON) model/sweeps.py yield $(SWEEPS)/sigmas.json $(SWEEPS)/tt/model_parameters.json \
	  $(SWEEPS)/ss_cold/model_parameters.json $(SWEEPS)/ff_hot/model_parameters.json \
	  --seeds $(MODEL_SEEDS) > $(SWEEPS)/yield.jsonl
	cat $(SWEEPS)/yield.jsonl
	$(PYTHON) model/sweeps.py bias $(SWEEPS)/sigmas.json $(SWEEPS)/tt --seeds $(MODEL_SEEDS) \
	  > $(SWEEPS)/bias.jsonl
	cat $(SWEEPS)/bias.jsonl

model-dac-check: deps build
	$(SIGNOFF) sim signoff/kaudet.toml model --corner tt --samples 0 --at agreement=0 || true
	d=$$(ls -d $(MODEL_SIM)/tt* | grep -v sample | head -1); \
	  mkdir -p $(SWEEPS)/dac_check && cp $$d/header.spice $$d/cells.spice $(SWEEPS)/dac_check/ && \
	  SPICE_USERINIT_DIR=$$(pwd)/build/signoff/kaudet.sim.model/spice $(PYTHON) model/dac_check.py $(SWEEPS)/dac_check
