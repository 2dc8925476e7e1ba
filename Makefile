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
