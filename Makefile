CONFIG  ?= signoff/halim.toml
CORNER  ?= tt
BENCHES := channel channel_lownoise droop gain settle inl noise loop startup comparator shifters trimdac
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := halim_pixel halim_cdsamp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# photocurrents (A) for full-scale and half-scale pixels, and nine levels over 0.8 V
CHANNEL_LIGHT := 7.2e-9 3.6e-9
HOLD_LIGHT := 3.6e-9
INL_LIGHT := 0 0.9e-9 1.8e-9 2.7e-9 3.6e-9 4.5e-9 5.4e-9 6.3e-9 7.2e-9

.PHONY: all gds phases rtl venv channel hold-start lownoise-records records search-compare droop-sweep model model-records logic-bench logic-reset logic-flow plots test pytest signoff pending $(addprefix sim-,$(BENCHES)) clean

all: rtl

# LOGIC
rtl: build/halim_ctrl.vvp

build/halim_ctrl.vvp: rtl/halim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# Each script places the kit's PCells with klayout.db and writes the GDS named on its command line.
gds: $(LAYOUTS:%=build/gds/%.gds)

# The kit's PCell library writes preprocessed modules into the temporary folder
# under fixed names and deletes them, so every build gets a folder of its own.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$scratch; exit $$status

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# ONE BENCH AT ONE CORNER
$(addprefix sim-,$(BENCHES)): sim-%: rtl venv
	signoff sim $(CONFIG) $* --corner $(CORNER)

# MAIN JOB
channel: rtl venv gds
	signoff sim $(CONFIG) channel --corner $(CORNER) --samples 0
	$(PYTHON) scripts/channel_report.py build/signoff/halim.sim.channel/spec/channel/$(CORNER) build/channel_out.png

# BEHAVIOURAL MODEL
# The model runs its own block decks (model/decks) through signoff at one corner,
# then reads the gain at setting 4 once more on transistors.
model: rtl venv gds
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# The model at every corner, its table of figures and its curves at tt
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
model-records: rtl venv gds
	@set -e; for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/signoff/model-$$corner; \
	done
	$(PYTHON) model/report.py build/signoff --table doc/model_corners.md \
	  --transfer doc/transfer_curve.png --ptc doc/photon_transfer.png

# LOGIC CHECKS
logic-bench:
	bash scripts/logic_bench.sh bench

logic-reset:
	bash scripts/logic_bench.sh reset

logic-flow: venv
	$(PYTHON) scripts/logic_flow.py

# DATASHEET PLOTS
# The droop and settling plots, and the channel's output at tt
plots: rtl venv gds
	$(PYTHON) scripts/plots.py
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out build/signoff/plots-channel
	$(PYTHON) scripts/channel_report.py build/signoff/plots-channel/spec/channel/tt doc/channel_out.png

# RECORDED RUNS
# The trim search from hold nodes at 0 V and at vdd
hold-start: rtl venv
	signoff sim $(CONFIG) channel --corner tt --samples 0 --at hold_start=0,3.3 --out build/signoff/hold-start

# The low-noise channel at every corner over 8 fixed-seed samples; CI runs it at
# ff_hot alone. A corner that misses a row still writes its line of the table.
LOWNOISE_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
lownoise-records: rtl venv gds
	signoff sim $(CONFIG) channel_lownoise --corner $(LOWNOISE_CORNERS) --samples 8 \
	  --out build/signoff/lownoise-records \
	  || echo "signoff sim missed a row or failed; the table below shows which"
	$(PYTHON) scripts/lownoise_records.py build/signoff/lownoise-records --table doc/lownoise_records.md

# The crossings of the corner ranges, the comparator's spread at the extreme
# corners, the 1 ms hold and the hold node's leakage paths, each at the
# corners the README lists. The leakage deck reads devices by name, so it runs
# on the pixel schematic.
RECORDS := signoff sim bench/records.toml
records: rtl venv gds
	$(RECORDS) startup --corner ff_hot --at vdd=3.0 --out build/signoff/records-startup-ff-3v0
	$(RECORDS) startup --corner ss_cold --at vdd=3.6 --out build/signoff/records-startup-ss-3v6
	$(RECORDS) shifters --corner sf_cold --out build/signoff/records-shifters-sf_cold
	$(RECORDS) shifters --corner fs_hot --out build/signoff/records-shifters-fs_hot
	$(RECORDS) gain --corner ff_capwcs --out build/signoff/records-gain-ff_capwcs
	$(RECORDS) settle --corner ff_capwcs --out build/signoff/records-settle-ff_capwcs
	$(RECORDS) gain --corner ss_capbcs --out build/signoff/records-gain-ss_capbcs
	$(RECORDS) settle --corner ss_capbcs --out build/signoff/records-settle-ss_capbcs
	$(RECORDS) comparator --corner ss_cold --samples 30 --out build/signoff/records-comparator-ss_cold
	$(RECORDS) comparator --corner ff_hot --samples 30 --out build/signoff/records-comparator-ff_hot
	$(RECORDS) hold --corner ss_cold --out build/signoff/records-hold-ss_cold
	$(RECORDS) hold --corner ff_hot --out build/signoff/records-hold-ff_hot
	$(RECORDS) leak_paths --corner ff_hot --schematic --out build/signoff/records-leak_paths-ff_hot

# The one-line trim search beside the search on six fresh dark frames, on the
# same netlists and seeds, three samples at each of three corners. The script
# refuses a run that is missing or failed.
COMPARE_CORNERS := tt ss_cold ff_hot
search-compare: rtl venv gds
	@for corner in $(COMPARE_CORNERS); do \
	  signoff sim bench/compare.toml channel channel_frames --corner $$corner --samples 3 \
	    --out build/signoff/search-compare-$$corner \
	  || echo "signoff sim at $$corner missed a row (the supply row at corners other than tt) or failed"; \
	done
	$(PYTHON) scripts/search_compare.py $(COMPARE_CORNERS:%=build/signoff/search-compare-%) \
	  --table doc/search_compare.md

# Settling at gains 1, 2, 4 and 8 in both read modes, and the dark offset at
# the same gains after the trim search at gain 1, at five corners without
# mismatch. A corner whose runs fail does not stop the others, but the script
# refuses a missing or failed run, and the target then ends non-zero.
.PHONY: gain-records
GAIN_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
GAIN_JOBS ?= 4
GAIN_RECORDS := signoff sim bench/gain_records.toml
gain-records: rtl venv gds
	@failed=; for corner in $(GAIN_CORNERS); do \
	  $(GAIN_RECORDS) gain_settle --corner $$corner --at gain_code=0,1,2,3 --at lownoise=0,1 --at reselect=1 \
	    -j $(GAIN_JOBS) --out build/gain-records-$$corner/settle || failed="$$failed $$corner"; \
	  $(GAIN_RECORDS) gain_offset gain_offset_lownoise --corner $$corner --samples 0 --at gain_code=0,1,2,3 \
	    -j $(GAIN_JOBS) --out build/gain-records-$$corner/offset || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) scripts/gain_records.py $(GAIN_CORNERS:%=build/gain-records-%) --table doc/gain_records.md || exit 1; \
	if [ -n "$$failed" ]; then echo "signoff sim failed at$$failed"; exit 1; fi

# The droop bench at three corners over temperature and at ff_hot over hold
# time, with doc/droop_sweep.md and its two plots. SCHEMATIC=1 simulates the
# pixel schematic and builds no layout. On the extracted pixel, HOLD_CAPACITOR
# is the number of its cap_cmim instance, which the bench needs to raise the
# capacitor's series resistance.
DROOP_SWEEP_OUT ?= build/droop-sweep
droop-sweep: venv $(if $(SCHEMATIC),,gds)
	$(PYTHON) scripts/droop_sweep.py --out $(DROOP_SWEEP_OUT) $(if $(SCHEMATIC),--schematic) \
	  $(if $(HOLD_CAPACITOR),--hold-capacitor $(HOLD_CAPACITOR))

# TESTS
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: rtl venv gds
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# GENERATED PHASES
phases:
	python3 scripts/phases.py channel --light $(CHANNEL_LIGHT) -o bench/channel_phases.inc
	python3 scripts/phases.py channel_lownoise --light $(CHANNEL_LIGHT) -o bench/channel_lownoise_phases.inc
	python3 scripts/phases.py channel_frames --light $(CHANNEL_LIGHT) -o bench/channel_frames_phases.inc
	python3 scripts/phases.py inl --light $(INL_LIGHT) -o bench/inl_phases.inc
	python3 scripts/phases.py hold --light $(HOLD_LIGHT) -o bench/hold_phases.inc
	python3 scripts/phases.py model -o model/decks/gain4_phases.inc
