# tally-lock: the specification's commands and the test that CI runs.

CONFIG := signoff/tally-lock.toml
CORNERS := typ ss ff
CORNER ?= typ
PYTHON ?= python3
# One thread a simulation (failure note 188).
export OMP_NUM_THREADS := 1

include rtl/logic.mk

.PHONY: loop model budget layout ripple datasheet lockdet-sweep fllacq-sweep settle flow robust test unit cosim check-corner clean

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "make: CORNER=$(CORNER) is not a corner of tally-lock; use one of: $(CORNERS)" >&2; exit 2;; esac

cosim:
	$(PYTHON) -c "import sys; sys.path.insert(0, 'bench'); import cosim; cosim.build('.')"

# The loop bench as CI runs it: at typ the whole 40-cycle transistor deck, at ss and ff the ten-cycle and settling runs.
loop: check-corner
	@$(MAKE) --no-print-directory cosim
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

model: check-corner
	signoff sim $(CONFIG) model --corner $(CORNER)

# Every beat at every offset to the sampling grid; rewrites the corner's part of doc/lockdet-sweep.md, which CI's
# lockdet bench checks and runs the worst cases of.
lockdet-sweep: check-corner
	signoff sim $(CONFIG) lockdet --corner $(CORNER) -D lockdet_run=sweep --out build/signoff/lockdet-sweep-$(CORNER)

# Both starting sides, each with the bench's deck and the deck used before; rewrites the corner's part of
# doc/fllacq-sweep.md, which CI's fllacq bench checks and runs the slower side of.
fllacq-sweep: check-corner
	signoff sim $(CONFIG) fllacq --corner $(CORNER) -D fllacq_run=sweep --out build/signoff/fllacq-sweep-$(CORNER)

# The tank after each bank step of the search, and VC and VI under PRE, on transistors. It rewrites the corner's part
# of doc/search-settling.md, which the logic's SEARCH, BIAS and PRESET times are chosen from. No CI bench runs it.
settle: check-corner
	signoff sim $(CONFIG) settle --corner $(CORNER) --out build/signoff/settle-$(CORNER)

# The logic through the kit's OpenROAD flow and its gate-level runs, as CI's flow bench; the run is in build/flow.
flow:
	$(PYTHON) bench/flow.py

# Every CI deck of over a CPU minute rerun with reltol 5 % tighter, its step limit 5 % shorter and its sources 1 fs
# later, each bench whole, JOBS bench runs side by side (3, as the sweeps' workers) on one ngspice thread each; it
# rewrites doc/robust.md. It stays outside CI: the three corners take some 4 CPU hours.
JOBS ?= 3

robust: cosim
	$(PYTHON) bench/robust.py --jobs $(JOBS) --record

budget:
	@echo "make budget: not built yet (pending row tally-lock:spec:jitter)" >&2; exit 1

layout:
	@echo "make layout: not built yet (pending item layout: the first CML divide-by-2 is not drawn)" >&2; exit 1

ripple:
	@echo "make ripple: not built yet (pending row tally-lock:spec:supply_jitter)" >&2; exit 1

datasheet:
	@echo "make datasheet: not built yet (pending item datasheet)" >&2; exit 1

unit: cosim-smoke
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole; SIGNOFF OPEN passes, FAIL and ERROR fail.
test: unit cosim
	@mkdir -p build; status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; echo "bench times, CPU and wall (s), then the planted faults' reruns:"; \
	for run in build/signoff/tally-lock/spec/*/*/ build/signoff/tally-lock/faults/*/run/spec/*/*/; do \
	  name=$$(echo $$run | sed 's|build/signoff/tally-lock/||; s|spec/||; s|/run/|: |; s|/$$||'); \
	  if [ -f "$$run/wall_s.txt" ]; then \
	    echo "  $$name cpu $$(cat $$run/cpu_s.txt 2>/dev/null || echo none) wall $$(cat $$run/wall_s.txt)"; \
	  elif [ -f "$$run/run.log" ]; then \
	    echo "  $$name ngspice $$(sed -n 's/^Total elapsed time (seconds) = *//p' $$run/run.log | tail -n 1 | grep . || echo none)"; \
	  fi; \
	done; \
	cat build/signoff/tally-lock/spec/*/*/cpu_s.txt 2>/dev/null | awk '{ sum += $$1 } END { printf "  all command benches: cpu %.0f s (%.1f min)\n", sum, sum / 60 }'; \
	cat build/signoff/tally-lock/spec/*/*/run.log 2>/dev/null | sed -n 's/^Total elapsed time (seconds) = *//p' | awk '{ sum += $$1 } END { printf "  plain-deck benches, ngspice'"'"'s own time (signoff writes no CPU time for them): %.0f s (%.1f min)\n", sum, sum / 60 }'; \
	cat build/signoff/tally-lock/faults/*/run/spec/*/*/cpu_s.txt 2>/dev/null | awk '{ sum += $$1 } END { printf "  the faults'"'"' reruns: cpu %.0f s (%.1f min)\n", sum, sum / 60 }'; \
	{ cat build/signoff/tally-lock/spec/*/*/cpu_s.txt build/signoff/tally-lock/faults/*/run/spec/*/*/cpu_s.txt 2>/dev/null; \
	  cat build/signoff/tally-lock/spec/*/*/run.log build/signoff/tally-lock/faults/*/run/spec/*/*/run.log 2>/dev/null | sed -n 's/^Total elapsed time (seconds) = *//p'; } | awk '{ sum += $$1 } END { printf "  benches and faults: %.0f s (%.1f min)\n", sum, sum / 60 }'; \
	exit $$status

clean:
	rm -rf build
