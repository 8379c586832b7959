# ----------------------------------------------------------------------
# Makefile  cinder-shift sweeps, libraries, sign-off and tests
# ----------------------------------------------------------------------

PYTHON   ?= $(shell command -v python3.11 || echo python3)
VENV     := .venv
BIN      := $(VENV)/bin
CLI      := $(BIN)/cinder-shift
CI_CLI   := $(CLI) --build build/ci
DVTH     := 0:0.200:0.010
DVTH_CI  := 0:0.200:0.040
SHIFTS   := 000 050 155
CONFIGS  := sky130_hd_aged sky130_hd_ci sg13g2_aged sg13g2_ci

.PHONY: all venv netlists waveform waveform-study sweep fit holdout lib ci-sample ci-fit ci-holdout ci-checks ci-write \
        ci-netlist-inv_8 ci-vth-check ci-anchor-check signoff compare-signoff ci-compare-signoff \
        capacitance-study disable-study reference paths ci-paths committed-paths test pending cost performance \
        candidate clean

# The package of this tree comes first, also in a copy of the project
# whose virtual environment still points at the original sources.
export PYTHONPATH := $(CURDIR)/src

all: lib signoff compare-signoff reference waveform-study

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
# Full libraries
# ----------------------------------------------------------------------

netlists: venv
	$(CLI) netlist --kit sky130A --cells cells/sky130.txt
	$(CLI) netlist --kit ihp-sg13g2 --cells cells/sg13g2.txt

# One process sweeps both kits on one pool of every core, the largest
# waiting session of either kit first, so that sg13g2's short sessions
# fill the cores that sky130's grid rounds and last sessions leave idle.
# On 6 cores from an empty build it took 24.9 minutes at 99% of the cores
# busy, where each kit on every core in turn took 29.3 at 86% and the
# kits side by side on half the cores 34.9 at 63% (performance report,
# section 7). The CI sample's sweeps on 2 cores keep 97% busy on one
# pool and 92% in turn; their wall times differ by less than their CPU
# time does from run to run.
KITS     = --kit sky130A --cells cells/sky130.txt --kit ihp-sg13g2 --cells cells/sg13g2.txt
KITS_CI  = --kit sky130A --cells cells/sky130_ci.txt --kit ihp-sg13g2 --cells cells/sg13g2_ci.txt

sweep: venv waveform
	$(call timed,sweep) $(CLI) sweep $(KITS) --dvth $(DVTH)

# sg13g2's Liberty declares no driver waveform, so its decks take the edge
# measured on a nand3_1 chain. The rebuild fails where a point moved from
# kits/ihp-sg13g2.waveform.toml by more than 0.005 of the 20 to 80% time.
waveform: venv
	$(CLI) driver-waveform --kit ihp-sg13g2

HALF = $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))

# Wall and CPU time of a step, for the CI budget of the performance report
timed = /usr/bin/time -f "time: $(1) %e s wall, %U s user, %S s system"

fit: sweep
	$(CLI) fit --method quadratic --anchored

# Held-out runs decide the cells written, so they come before write.
# Both kits' held-out sessions share one pool, as the sweep's do: on 6
# cores 3.4 minutes at 95% busy, against 5.1 at 85% with each kit on
# every core in turn (performance report, section 7).
holdout: fit
	$(CLI) vth-check
	$(call timed,holdout) $(CLI) holdout --report reports/holdout.md
	$(CLI) anchor-check

# The adder is timed on each library as write would make it, so that write
# can leave out the cells of a path that misses; the gate is then run on
# the libraries written.
paths: holdout ci-sample
	$(CLI) paths --report reports/paths.md --also build/ci --runs-from build/ci

lib: holdout paths ci-sample
	for shift in $(SHIFTS); do \
	  $(CLI) write --kit sky130A --dvth 0.$$shift --out lib/sky130_hd_aged_tt_$${shift}mV.lib || exit 1; \
	  $(CLI) write --kit ihp-sg13g2 --dvth 0.$$shift --out lib/sg13g2_aged_tt_$${shift}mV.lib || exit 1; \
	done
	$(CLI) holdout --check lib/*.lib
	$(CLI) paths --check 'lib/*.lib' --runs-from build/ci
	$(CLI) three-state-check --kit sky130A lib/sky130_hd_aged_tt_155mV.lib
	mkdir -p lib/ci
	cp build/ci/lib/*.lib lib/ci/

# ----------------------------------------------------------------------
# CI sample, built afresh
# ----------------------------------------------------------------------

# CI's own shift list keeps the locked sample within 60 minutes on 2 cores;
# lib/ci is built by this same recipe.
ci-sample: venv
	rm -rf build/ci
	$(CI_CLI) driver-waveform --kit ihp-sg13g2
	$(call timed,ci-sweep) $(CI_CLI) sweep $(KITS_CI) --dvth $(DVTH_CI)
	$(MAKE) ci-fit ci-checks ci-paths ci-write
	$(CI_CLI) holdout --check build/ci/lib/*.lib
	$(CI_CLI) paths --check 'build/ci/lib/*.lib'
	$(call timed,three-state-check) $(CI_CLI) three-state-check --kit sky130A build/ci/lib/sky130_hd_aged_tt_155mV.lib

# Stages of the CI sample, each alone, for the planted faults' builds
JOBS ?= 0

ci-fit:
	$(CI_CLI) fit --method quadratic --anchored

ci-holdout:
	$(CI_CLI) holdout --jobs $(JOBS)

ci-checks: ci-vth-check
	$(CI_CLI) holdout --jobs $(JOBS) --report build/ci/holdout.md
	$(CI_CLI) anchor-check

ci-paths:
	$(call timed,ci-paths) $(CI_CLI) paths --jobs $(JOBS) --report build/ci/paths.md

ci-write:
	for shift in $(SHIFTS); do \
	  $(CI_CLI) write --kit sky130A --dvth 0.$$shift --out build/ci/lib/sky130_hd_aged_tt_$${shift}mV.lib || exit 1; \
	  $(CI_CLI) write --kit ihp-sg13g2 --dvth 0.$$shift --out build/ci/lib/sg13g2_aged_tt_$${shift}mV.lib || exit 1; \
	done

ci-netlist-inv_8:
	$(CI_CLI) netlist --kit sky130A --cell inv_8

ci-vth-check:
	$(CI_CLI) vth-check

ci-anchor-check:
	$(CI_CLI) anchor-check

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure
# stands on signoff/pending.
signoff: netlists
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -o build/time-signoff-$$config.txt -f "time: signoff $$config %e s wall, %U s user, %S s system" \
	    signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; code=$$?; \
	  cat build/time-signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt; \
	  if [ $$code -ne 0 ] || ! tail -n 1 build/signoff-$$config.txt | grep -qE '^SIGNOFF (PASS|OPEN)'; then \
	    cat build/signoff-$$config.txt; status=1; fi; \
	done; exit $$status

# CI does not keep both cores busy (performance report, section 6), so
# pytest runs beside the CI sample's build, and the committed libraries'
# paths beside signoff, each into a log printed once both have ended.
# The netlists are made once before that pair; -o netlists keeps either
# from extracting them again while the other reads them.
test: venv
	@mkdir -p build
	$(call timed,pytest) $(BIN)/pytest > build/pytest.log 2>&1 & tests=$$!; status=0; \
	  $(call timed,ci-sample) $(MAKE) ci-sample || status=1; \
	  wait $$tests || status=1; cat build/pytest.log; exit $$status
	$(MAKE) netlists
	$(call timed,committed-paths) $(MAKE) -o netlists committed-paths PATH_RUNS=build/ci > build/committed-paths.log 2>&1 & \
	  paths=$$!; status=0; \
	  $(call timed,signoff) $(MAKE) -o netlists signoff || status=1; \
	  wait $$paths || status=1; cat build/committed-paths.log; exit $$status
	$(MAKE) ci-compare-signoff

# Held-out ngspice against signoff's own re-simulation at 155 mV
compare-signoff:
	$(CLI) compare-signoff --kit sky130A --report build/signoff/sky130_hd_aged/report.json
	$(CLI) compare-signoff --kit ihp-sg13g2 --report build/signoff/sg13g2_aged/report.json

ci-compare-signoff:
	$(CI_CLI) compare-signoff --kit sky130A --report build/signoff/sky130_hd_ci/report.json
	$(CI_CLI) compare-signoff --kit ihp-sg13g2 --report build/signoff/sg13g2_ci/report.json

# Input charge windows on swept cells against the kits' pin capacitances,
# the fresh tables against the kits' own, and xor2_1's default groups
# beside the kit's, into reports/reference.md
capacitance-study: venv
	$(CLI) capacitance-study --kit sky130A --cell inv_8 --cell a21oi_1
	$(CLI) capacitance-study --kit ihp-sg13g2 --cell nand3_1

# Ramp, real driver and shaped input edges on nand3_1 and a21oi_1, into
# reports/waveform.md
waveform-study: netlists waveform
	$(CLI) waveform-study --report reports/waveform.md --jobs $(HALF)

# Release definitions of ebufn_2's disable tables against the kit's, on
# the fresh netlist of the sweep, into reports/reference.md
disable-study: netlists
	$(CLI) disable-study --kit sky130A --cell ebufn_2

reference: capacitance-study disable-study
	$(CLI) reference --report reports/reference.md \
	  --signoff build/signoff/sky130_hd_aged --signoff build/signoff/sg13g2_aged \
	  --capacitance build/sky130A/capacitance_study.json --capacitance build/ihp-sg13g2/capacitance_study.json \
	  --default-group ihp-sg13g2 sg13g2_xor2_1 lib/sg13g2_aged_tt_000mV.lib \
	  --disable build/sky130A/disable_study.json \
	  --earlier 63f46f2 "the last one before ebufn_2 joined the sky130 libraries"

# The committed libraries' adder on the full build's netlists. A session
# whose deck and netlist a build in PATH_RUNS already ran is read from
# that build's cache, so CI reads the CI sample's runs of the same paths.
PATH_RUNS ?=

committed-paths: netlists
	$(CLI) paths --check 'lib/*.lib' $(addprefix --runs-from ,$(PATH_RUNS))

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------
# Session costs
# ----------------------------------------------------------------------

# Model load, transient cost and the ratio to one process a transient,
# into build/KIT/cost.json, and the flip-flop's clock edge deck study and
# constraint probe costs, for the performance report
cost: venv
	$(CLI) cost --kit sky130A --cell inv_8 --sample 16 --jobs $(HALF)
	$(CLI) cost --kit ihp-sg13g2 --cell nand3_1 --sample 16 --jobs $(HALF)
	$(CLI) clock-edge-study --kit ihp-sg13g2 --cell dfrbp_1 --fixture tests/cases/clock_edge/corners.txt
	$(CLI) constraint-cost --kit ihp-sg13g2 --cell dfrbp_1

# reports/performance.md from the full build, make cost, a timed 2-core CI
# run and the timed runs in reports/timing:
#   make performance CI_LOG=ci.log CI_BUILD=/tmp/clone/build/ci
performance: venv
	@test -n "$(CI_LOG)" -a -n "$(CI_BUILD)" || { echo "give CI_LOG and CI_BUILD"; exit 1; }
	$(CLI) performance --kit sky130A --kit ihp-sg13g2 \
	  --signoff build/signoff/sky130_hd_aged/report.json --signoff build/signoff/sg13g2_aged/report.json \
	  --ci-log $(CI_LOG) --ci-build $(CI_BUILD) $(foreach log,$(sort $(wildcard reports/timing/*.txt)),--build-log $(log))

# ----------------------------------------------------------------------
# Options comparison
# ----------------------------------------------------------------------

# One candidate setting swept in full, written, and judged by signoff's
# arcs check: make candidate NAME=B OPTIONS="klu method=gear ..."
CANDIDATE = build/options/$(NAME)

candidate: venv
	@test -n "$(NAME)" && test -n "$(OPTIONS)" || { echo "give NAME and OPTIONS"; exit 1; }
	$(CLI) --build $(CANDIDATE) sweep $(KITS) --dvth $(DVTH) --options "$(OPTIONS)"
	$(CLI) --build $(CANDIDATE) fit --method quadratic --anchored
	for shift in $(SHIFTS); do \
	  $(CLI) --build $(CANDIDATE) write --kit sky130A --dvth 0.$$shift --out $(CANDIDATE)/lib/sky130_hd_aged_tt_$${shift}mV.lib || exit 1; \
	  $(CLI) --build $(CANDIDATE) write --kit ihp-sg13g2 --dvth 0.$$shift --out $(CANDIDATE)/lib/sg13g2_aged_tt_$${shift}mV.lib || exit 1; \
	done
	for config in sky130_hd_aged sg13g2_aged; do \
	  sed -e 's#"build/#"$(CANDIDATE)/#' -e 's#"lib/#"$(CANDIDATE)/lib/#' signoff/$$config.toml > $(CANDIDATE)/$$config.toml; \
	  signoff run $(CANDIDATE)/$$config.toml --only arcs > $(CANDIDATE)/signoff-$$config.txt 2>&1; \
	  tail -n 1 $(CANDIDATE)/signoff-$$config.txt; \
	  cp build/signoff/$$config/report.json $(CANDIDATE)/signoff-$$config.json || exit 1; \
	done

clean:
	rm -rf build
