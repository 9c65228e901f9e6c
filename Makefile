# ==============================================================================
# Makefile   Squedge build, benches and checks
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all setup tables rtl test loop loop-full plot start-levels check-start-levels dac-step check clean

all: rtl test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID and delay tables of the kit devices (committed, regenerated here)
tables:
	$(PYTHON) tables/gmid.py

# logic: lint by synthesis and compile the cosimulation model
rtl:
	$(PYTHON) benches/cosim.py --check

# unit tests of the measurements and the logic
test: setup
	$(PYTHON) -m pytest -q tests

# main job: the transistor loop at one corner
loop: setup
	$(SIGNOFF) sim signoff/squedge.toml loop --corner $(CORNER)

# the whole fractional lock from the presets on transistors, at one corner,
# in place of the split (up to 100 periods; recorded, not run by CI)
loop-full: setup
	LOOP_FULL=1 $(SIGNOFF) sim signoff/squedge.toml loop --corner $(CORNER)

# settled start levels of the loop decks (benches/start_levels/*.ic), one
# corner a job, and the check that a run started from them holds vreg
LEVEL_CORNERS ?= tt ss ff
start-levels:
	@mkdir -p build; pids=""; for corner in $(LEVEL_CORNERS); do \
		$(PYTHON) benches/dev/start_levels.py --corner $$corner > build/start_levels_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LEVEL_CORNERS); do cat build/start_levels_$$corner.log; done; exit $$status

check-start-levels:
	@mkdir -p build; pids=""; for corner in $(LEVEL_CORNERS); do \
		$(PYTHON) benches/dev/start_levels.py --corner $$corner --check > build/check_levels_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LEVEL_CORNERS); do cat build/check_levels_$$corner.log; done; exit $$status

# ring frequency after an 8 LSB DAC step from the start levels
dac-step:
	@mkdir -p build; pids=""; for corner in $(LEVEL_CORNERS); do \
		$(PYTHON) benches/dev/dac_step.py --corner $$corner > build/dac_step_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LEVEL_CORNERS); do cat build/dac_step_$$corner.log; done; exit $$status

# lock transient of the last make loop-full run
plot:
	$(PYTHON) scripts/plot_lock.py build/signoff/squedge.sim.loop/spec/loop/$(CORNER)/lock_trace.csv \
		doc/lock_transient.png --title "Transistor loop at $(CORNER), FCW 11.25 then 11"

# everything CI runs: unit tests, then sign-off on each configuration
check: test
	@echo "==== signoff/pending"; cat signoff/pending; echo "===="
	@for config in $(CONFIGS); do \
		echo "==== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done; \
	for corner in tt ss ff; do \
		log=build/signoff/squedge/spec/loop/$$corner/command.log; \
		cpu=$$(awk '$$1 == "cpu_min" { print $$3 }' $$log) || exit 1; \
		[ -n "$$cpu" ] || { echo "no cpu_min in $$log" >&2; exit 1; }; \
		echo "loop_cpu_min_$$corner = $$cpu"; \
	done; \
	mkdir -p build; times > build/times.txt; awk 'NR == 2 { split($$1, user, /[ms]/); split($$2, kernel, /[ms]/); \
		printf "signoff_cpu_min = %.1f\n", user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60 }' build/times.txt

clean:
	rm -rf build
