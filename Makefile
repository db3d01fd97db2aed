PYTHON ?= python3
CONFIG := signoff/weiqpll.toml
LOOP_RUN := build/signoff/weiqpll.sim.loop/spec/loop/tt
WIRE_CONFIG := build/wire2x/weiqpll.toml

.PHONY: setup test lock vco div loop settle-full crossings crossing-loop quad quad-split quad-check plots wire-load divider-report clean

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# unit tests, the open list, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# typical lock on transistors
# signoff sim prints only its verdict at the end, so the bench's progress lines are followed in its command.log
lock: setup
	@rm -f $(LOOP_RUN)/command.log
	@signoff sim $(CONFIG) loop --corner tt & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^loop '; \
	wait $$sim

vco div loop: setup
	signoff sim $(CONFIG) $@ --corner tt

# whole transistor settling run at tt, for its cpu time; reuses the corner files of `make lock`
settle-full: $(LOOP_RUN)/header.spice
	SIGNOFF_HEADER=$(LOOP_RUN)/header.spice SIGNOFF_NETLIST=$(LOOP_RUN)/cells.spice \
	SIGNOFF_DIR=build/settle-full SPICE_USERINIT_DIR=build/signoff/weiqpll.sim.loop/spice \
	PYTHONPATH=. $(PYTHON) bench/settle_full.py

$(LOOP_RUN)/header.spice:
	$(MAKE) lock

# every row again with cwire doubled, then doc/wire_load.rst
# a row that fails at twice the load must still reach the page, so the run's verdict is ignored
wire-load: setup
	$(PYTHON) signoff/wire2x.py
	-signoff run $(WIRE_CONFIG) --only spec
	$(PYTHON) doc/wire_load.py build/signoff/weiqpll/report.json build/signoff/weiqpll-wire2x/report.json

# corner crossings, run once outside CI, one run at a time; `make crossing-loop CROSSING=ff_slow_rc` runs the loop
# bench at one crossing in the same way, with the parameters that the model bench fitted there
CROSSINGS := ss_cold ff_hot ss_fast_rc ff_slow_rc
CROSSING_BENCHES := vco div pfdcp quad model
CROSSING_CONFIG := build/crossings/weiqpll-crossings.toml
# the model bench starts up to four ngspice runs at once, so every run is held to two processors
CROSSING_CPUS ?= 0,1
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: setup $(CROSSING_LOGS)
	@grep -H "^exit " $(CROSSING_LOGS) || true
	@grep -H "^cpu_seconds = " build/crossings/*/spec/*/*/command.log || true

CROSSING ?= ff_slow_rc

crossing-loop: setup tests/cases/params_$(CROSSING).txt build/crossings/loop.$(CROSSING).log
	@grep -H "^exit " build/crossings/loop.$(CROSSING).log || true
	@grep -H "^cpu_seconds = " build/crossings/loop.$(CROSSING)/spec/*/*/command.log || true

tests/cases/params_%.txt:
	@echo "tests/cases/params_$*.txt is missing: the model bench fits it at the crossing (doc/notes/corner-crossings.md)"; exit 1

$(CROSSING_CONFIG): signoff/weiqpll.toml signoff/weiqpll.limits.toml pllsim/crossings.py
	PYTHONPATH=. $(PYTHON) -m pllsim.crossings $@
	signoff validate $@

# a missed row still leaves its log, with the exit code as its last line
build/crossings/%.log: | $(CROSSING_CONFIG)
	taskset -c $(CROSSING_CPUS) signoff sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@

# quadrature bench alone at the three corners
quad: setup
	signoff sim $(CONFIG) quad --corner tt,slow,fast --out build/quad

# quadrature error by block, run once outside CI
# one block at a time, then the bias with each other block, at tt and QUAD_CORNER
CORES ?= 0,1,2,3
QUAD_CORNER ?= slow
QUAD_SPLIT_BLOCKS := bias vco div2 c2c drv bias,vco bias,div2 bias,c2c bias,drv
QUAD_SPLIT := $(foreach corner,tt $(QUAD_CORNER),$(foreach blocks,$(QUAD_SPLIT_BLOCKS),build/quad-split/$(corner).$(blocks).txt))

quad-split: setup $(QUAD_SPLIT)
	@grep -H "^exit \|^spacing_err_deg \|^duty_m[a-z]*_pct \|^undivided_runs \|^cpu_seconds " $(QUAD_SPLIT) || true

build/quad-split/%.txt:
	mkdir -p build/quad-split
	QUAD_BLOCKS=$(word 2,$(subst ., ,$*)) taskset -c $(CORES) signoff sim $(CONFIG) quad --corner $(word 1,$(subst ., ,$*)) \
		--out build/quad-split/$* > build/quad-split/$*.log 2>&1; echo "exit $$?" > $@.part
	grep -h " = " build/quad-split/$*/spec/quad/*/command.log >> $@.part || true
	mv $@.part $@

# the replayed clock against the whole path with the transistor oscillator, two seeds a corner
QUAD_CHECK_CORNERS ?= tt slow fast

quad-check: setup
	mkdir -p build/quad-check
	for corner in $(QUAD_CHECK_CORNERS); do \
		QUAD_CHECK=1 taskset -c $(CORES) signoff sim $(CONFIG) quad --corner $$corner --out build/quad-check/$$corner \
			> build/quad-check/$$corner.log 2>&1; echo "$$corner: exit $$?"; \
		grep -h "^check_\|^cpu_seconds " build/quad-check/$$corner/spec/quad/*/command.log || true; \
	done

# the divider alone at tt, slow and fast, run once outside CI, one corner after another on four cores;
# a corner that fails still reaches the page with its reason
REPORT_DIR := build/divider-report
REPORT_CONFIG := $(REPORT_DIR)/weiqpll-divider-report.toml
REPORT_CORNERS := tt slow fast
REPORT_CPUS ?= 4,5,6,7

divider-report: setup
	PYTHONPATH=. $(PYTHON) -m pllsim.reportconfig $(REPORT_CONFIG)
	signoff validate $(REPORT_CONFIG)
	@git rev-parse --short HEAD > $(REPORT_DIR)/commit.txt
	@git diff --quiet HEAD || echo "modified" >> $(REPORT_DIR)/commit.txt
	for corner in $(REPORT_CORNERS); do \
		taskset -c $(REPORT_CPUS) signoff sim $(REPORT_CONFIG) divider_report --corner $$corner --out $(REPORT_DIR)/$$corner \
			> $(REPORT_DIR)/$$corner.log 2>&1; echo "exit $$?" >> $(REPORT_DIR)/$$corner.log; \
		tail -n 1 $(REPORT_DIR)/$$corner.log; \
		grep -h "^cpu_seconds = " $(REPORT_DIR)/$$corner/spec/divider_report/$$corner/command.log || true; \
	done
	PYTHONPATH=. $(PYTHON) doc/divider_report.py $(REPORT_DIR)

plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py

clean:
	rm -rf build
