# ----------------------------------------------------------------------
# Makefile  luazi-clock lock run, plots, tests and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/luazi_clock.toml
PYTHON  ?= python3
SIM     := build/signoff/luazi_clock.sim
JOBS    ?= $(shell nproc)
N       ?= 24
PLOTS   := build/plots
COMMIT  := $(shell git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown)
export TMPDIR := /tmp

# The mismatch bench runs its seeds in WORKERS processes, and signoff then
# starts that many fewer jobs less one, so that no more than JOBS run at once.
WORKERS      ?= $(shell w=$$(( $(JOBS) * 3 / 8 )); [ $$w -ge 1 ] || w=1; echo $$w)
SIGNOFF_JOBS := $(shell echo $$(( $(JOBS) - $(WORKERS) + 1 )))
export LUAZI_WORKERS := $(WORKERS)

.PHONY: all lock curves plots doc-plots model calibrate offset-spread duty spur mismatch mismatch-seeds comparator-seeds pump-seeds test pytest signoff logic lint sw wait-bound flow layout-plot wire-double crossings lock-ff-whole lock-range clean

# ---------------------------------------------------------------- main job
# The lock run and the tuning curves at tt, drawn under build/plots. The
# committed plots in doc/ change only through make doc-plots.
all:
	signoff sim $(CONFIG) loop osc_curves --corner tt -j 2 --out $(SIM).main
	$(MAKE) plots RUNS=$(SIM).main

# N sets the lock run's division ratio, 20 to 28 (make lock N=28).
lock:
	signoff sim $(CONFIG) loop --corner tt -D ndiv=$(N)

curves:
	signoff sim $(CONFIG) osc_curves --corner tt --out $(SIM).osc_curves

RUNS ?= $(SIM).main

plots:
	mkdir -p $(PLOTS)
	$(PYTHON) scripts/plot_tuning.py $(RUNS)/spec/osc_curves/tt/tuning.csv $(PLOTS)/tuning_tt.png \
	    --title "Ring tuning at tt, 25 C (transistors)" \
	    --run "osc_curves bench, tt, commit $(COMMIT)"
	$(PYTHON) scripts/plot_lock.py $(RUNS)/spec/loop/tt/phase_error.csv $(PLOTS)/lock_tt.png \
	    --title "Lock from preset codes, whole transistor loop, tt" \
	    --run "loop bench, tt, N = 24, commit $(COMMIT)"

# The random jitter estimate runs inside the model bench at tt.
model:
	signoff sim $(CONFIG) model --corner tt

# The committed plots, each redrawn from the run its caption names.
doc-plots:
	signoff sim $(CONFIG) loop osc_curves model --corner tt -j 3 --out $(SIM).doc
	$(PYTHON) scripts/plot_tuning.py $(SIM).doc/spec/osc_curves/tt/tuning.csv doc/tuning_tt.png \
	    --title "Ring tuning at tt, 25 C (transistors)" \
	    --run "osc_curves bench, tt, commit $(COMMIT)"
	$(PYTHON) scripts/plot_lock.py $(SIM).doc/spec/loop/tt/phase_error.csv doc/lock_tt.png \
	    --title "Lock from preset codes, whole transistor loop, tt" \
	    --run "loop bench, tt, N = 24, commit $(COMMIT)"
	$(PYTHON) scripts/plot_phase_noise.py $(SIM).doc/spec/model/tt/jitter/phase_noise.csv \
	    doc/phase_noise_tt.png --title "Phase noise at 6.0 GHz by source, tt (estimate)" \
	    --run "model bench, tt, N = 24, commit $(COMMIT)"

calibrate:
	signoff sim $(CONFIG) calibrate --corner tt

duty:
	signoff sim $(CONFIG) duty --corner tt

# The spur rows are given at the slow corner.
spur:
	signoff sim $(CONFIG) spur --corner ss

# The mismatch rows sit at ss and ff, the spur rows at ss alone, so the
# bench runs without --corner, once at each of its rows' corners. The
# seeds' balance search and bandwidth run only with mismatch-seeds.
mismatch:
	signoff sim $(CONFIG) mismatch -j 1

mismatch-seeds:
	signoff sim $(CONFIG) mismatch -j 1 -D servo=--servo --out build/signoff/mismatch_seeds

# The comparator's offset spread over mismatch seeds 1 to 10 at ss, outside
# CI for its CPU time.
comparator-seeds:
	signoff sim $(CONFIG) comparator_seeds --corner ss --out build/signoff/comparator_seeds

# The pump's offset, gm and balance trim over mismatch seeds 1 to 10 at ss
# and ff. Both corners run when one misses a row, and the target then fails.
pump-seeds:
	status=0; \
	for corner in ss ff; do \
	    signoff sim $(CONFIG) pump_seeds --corner $$corner --out build/signoff/pump_seeds_$$corner || status=1; \
	done; \
	exit $$status

# Dies across the pump's offset spread, -3 to +3 sigma at every N, logic
# around the model. Every corner runs even when one has a miss.
offset-spread:
	status=0; \
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) calibrate_spread --corner $$corner --out build/signoff/offset_spread_$$corner || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# -v prints every item, so that none is left only in report.json.
signoff:
	signoff run -v -j $(SIGNOFF_JOBS) $(CONFIG)

# ---------------------------------------------------------------- logic
logic:
	signoff sim $(CONFIG) logic --corner tt

lint:
	verilator --lint-only -Wall --top-module luazi_ctrl rtl/*.sv

# ---------------------------------------------------------------- bring-up code
SW_CC     ?= gcc
SW_CFLAGS := -std=c11 -Wall -Wextra -Werror -O2
SW_OUT    := build/sw

sw: $(SW_OUT)/luazi_bringup

$(SW_OUT)/luazi_bringup: $(wildcard sw/*.c sw/*.h)
	mkdir -p $(SW_OUT)
	$(SW_CC) $(SW_CFLAGS) -o $@ $(wildcard sw/*.c)

# sw/luazi_wait.h is generated from the RTL's time-outs and retry limits
wait-bound:
	$(PYTHON) scripts/wait_bound.py

# ---------------------------------------------------------------- layout
FLOW_OUT := build/signoff/flow
FLOW_GDS := $(FLOW_OUT)/spec/flow/tt/orfs/results/asap7/luazi_ctrl/base/6_final.gds

flow:
	signoff sim $(CONFIG) flow --corner tt --out $(FLOW_OUT)

# Draws the GDS of the last `make flow`.
layout-plot:
	$(PYTHON) scripts/plot_layout.py $(FLOW_GDS) doc/logic_layout.png \
	    --run "Routed logic from the flow bench (make flow, OpenROAD-flow-scripts on asap7) at commit $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- sweeps
wire-double:
	signoff run $(CONFIG) -v -j $(JOBS) -D wire=double --out build/signoff/wire_double

# The block benches where one corner's process meets another corner's
# temperature, supply or passives, one crossing after another. Every
# crossing runs even when one misses a row, and the target then fails.
CROSS_BENCHES := osc duty model
CROSS_JOBS    ?= 2
CROSS_SIM     := signoff sim $(CONFIG) $(CROSS_BENCHES) -j $(CROSS_JOBS)
MODEL_SIM     := signoff sim $(CONFIG) model -j 1

crossings:
	status=0; \
	$(CROSS_SIM) --corner ss --at temp=0 --out build/signoff/crossing_ss_cold || status=1; \
	$(CROSS_SIM) --corner ff --at temp=100 --at vdd=0.665 --out build/signoff/crossing_ff_hot_low || status=1; \
	$(CROSS_SIM) --corner ss --at rscale=0.8 --at cscale=0.9 --out build/signoff/crossing_ss_fast_rc || status=1; \
	$(CROSS_SIM) --corner ff --at rscale=1.2 --at cscale=1.1 --out build/signoff/crossing_ff_slow_rc || status=1; \
	$(MODEL_SIM) --corner tt --at rscale=0.8 --at cscale=0.9 --out build/signoff/crossing_tt_fast_rc || status=1; \
	$(MODEL_SIM) --corner tt --at rscale=1.2 --at cscale=1.1 --out build/signoff/crossing_tt_slow_rc || status=1; \
	exit $$status

# The whole-deck 1.0 us lock run at ff, at its 2 ps step, with the model
# held to it. No row reads it, and its result is recorded in the README.
lock-ff-whole:
	signoff sim $(CONFIG) loop_whole --corner ff --out build/signoff/lock_ff_whole

# The loop bench at both ends of N at tt and ss, one run after another. Every
# run goes on when one misses a row, and the target then fails.
LOCK_RANGE_JOBS ?= 1

lock-range:
	status=0; \
	for corner in tt ss; do for n in 20 28; do \
	    signoff sim $(CONFIG) loop --corner $$corner -D ndiv=$$n -j $(LOCK_RANGE_JOBS) \
	        --out build/signoff/lock_$${corner}_n$$n || status=1; \
	done; done; \
	exit $$status

clean:
	rm -rf build
