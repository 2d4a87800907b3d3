# ----------------------------------------------------------------------------
# Makefile   Gleqa benches, tests and sign-off
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/gleqa.toml

.PHONY: test pytest layout signoff tran trim crossings level temperature cal plots clean

PYTHON_EXE ?= python3

# unit tests, then every configuration in signoff/
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# drawn core, from its script
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py $@

signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# main job: four symbols at 28 Msym/s in each band, typical corner
tran:
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0 --out build/tran
	@grep -E 'band symbol|band: bracket' build/tran/spec/tran/tt/command.log

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0

# shortest benches once at the crossings, outside CI
CROSSINGS := slow_hot_low fast_hot_low slow_fast_passives fast_slow_passives

crossings:
	@for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim signoff/crossings.toml trim bias --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; \
	done
	$(SIGNOFF) sim signoff/crossings.toml dac --corner slow_hot_low,fast_hot_low,slow_fast_passives,fast_slow_passives,fast_cold \
	  --samples 0 -j 2 --out build/crossings/dac

# tran sequence against carrier level, outside CI, then its table and plot
# The three corners of the configuration run at once, one core each, beside
# fast_cold, which runs its transients three at a time (six cores in all).
level:
	@mkdir -p build/level
	@pids=""; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) level --corner $$corner --samples 0 \
	    --out build/level/$$corner > build/level/$$corner.out 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) sim signoff/crossings.toml level --corner fast_cold --samples 0 \
	  --out build/level/fast_cold > build/level/fast_cold.out 2>&1 & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt slow_cold fast_hot fast_cold; do cat build/level/$$corner.out; done; \
	python3 doc/level.py || status=1; exit $$status

# generator code held over temperature at the corners, the crossings and ten
# mismatch samples, then its table
# The bench sets its own temperatures, so slow_hot_low and fast_cold are left
# out. They have the process and supply of slow_cold and fast_hot.
TEMPERATURE_CROSSINGS := fast_hot_low,slow_fast_passives,fast_slow_passives

temperature:
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) temperature --corner tt,slow_cold,fast_hot --samples 0 -j 2 \
	  --out build/temperature/corners || status=1; \
	$(SIGNOFF) sim signoff/crossings.toml temperature --corner $(TEMPERATURE_CROSSINGS) --samples 0 -j 2 \
	  --out build/temperature/crossings || status=1; \
	$(SIGNOFF) sim benches/temperature.toml temperature --corner tt --samples 10 -j 2 \
	  --out build/temperature/mismatch || status=1; \
	grep -E '^(tuned|held|.* band code|temperature failed)' build/temperature/corners/spec/temperature/tt/command.log; \
	python3 doc/temperature.py build/temperature || status=1; exit $$status

# detector decisions outside CI, at tt: both bands at three carrier levels,
# -40 and 85 C, and ten mismatch samples
# Every cal run simulates three decisions at once, so signoff starts one run
# at a time and the target holds three cores.
cal:
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) cal_matrix --corner tt --samples 0 -j 1 --out build/cal/levels || status=1; \
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --at temp=-40,85 -j 1 \
	  --out build/cal/temperature || status=1; \
	$(SIGNOFF) sim benches/calibration.toml cal --corner tt --samples 10 -j 1 \
	  --out build/cal/mismatch || status=1; \
	grep -H -E '^(decision|vtune .* code|rfout|steeper|comparator threshold|rounds rule|.* band: (null|optimum|generator code)|.* band .* dBm: |cal failed)' \
	  build/cal/*/spec/cal*/*/command.log; \
	exit $$status

# datasheet plots and VTUNE table from fresh runs at the corners and crossings
# The model spectrum is read from the last signoff run of gleqa.toml.
PLOT_CORES ?= 3

plots:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt,slow_cold,fast_hot --samples 0 -j $(PLOT_CORES) --out build/plots/trim
	$(SIGNOFF) sim signoff/crossings.toml trim --corner slow_hot_low,fast_hot_low,slow_fast_passives,fast_slow_passives --samples 0 \
	  -j $(PLOT_CORES) --out build/plots/crossings
	$(SIGNOFF) sim $(CONFIG) p1db --corner tt,slow_cold,fast_hot --samples 0 --at fcar=2.44e9 \
	  -j $(PLOT_CORES) --out build/plots/p1db
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0 --out build/plots/tran
	$(SIGNOFF) sim $(CONFIG) s11_sweep --corner tt,slow_cold,fast_hot --samples 0 -j $(PLOT_CORES) --out build/plots/s11
	python3 doc/plots.py

clean:
	rm -rf build .pytest_cache
