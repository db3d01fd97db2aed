PYTHON ?= python3
CONFIG := signoff/weiqpll.toml
LOOP_RUN := build/signoff/weiqpll.sim.loop/spec/loop/tt
WIRE_CONFIG := build/wire2x/weiqpll.toml

.PHONY: setup test lock vco div loop settle-full crossings plots wire-load clean

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# unit tests, the open list, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# typical lock on transistors
lock: setup
	signoff sim $(CONFIG) loop --corner tt

vco div loop: setup
	signoff sim $(CONFIG) $@ --corner tt

# whole transistor settling run at tt, for its cpu time; reuses the corner files of `make lock`
settle-full: $(LOOP_RUN)/header.spice
	SIGNOFF_HEADER=$(LOOP_RUN)/header.spice SIGNOFF_NETLIST=$(LOOP_RUN)/cells.spice \
	SIGNOFF_DIR=build/settle-full SPICE_USERINIT_DIR=build/signoff/weiqpll.sim.loop/spice \
	PYTHONPATH=. $(PYTHON) bench/settle_full.py

$(LOOP_RUN)/header.spice:
	$(MAKE) lock

# every row again with cwire doubled, then doc/wire_load.rst against the report of the last `make test`;
# a row that fails at twice the load must still reach the page, so the run's own verdict is not final here
wire-load: setup
	$(PYTHON) signoff/wire2x.py
	-signoff run $(WIRE_CONFIG) --only spec
	$(PYTHON) doc/wire_load.py build/signoff/weiqpll/report.json build/signoff/weiqpll-wire2x/report.json

# corner crossings, run once outside CI
# Each block's shortest bench runs at each crossing, one run at a time. The pfdcp and quad benches
# join CROSSING_BENCHES once signoff/weiqpll.toml carries them.
CROSSINGS := ss_cold ff_hot ss_fast_rc ff_slow_rc
CROSSING_BENCHES := vco div model
CROSSING_CONFIG := build/crossings/weiqpll-crossings.toml
# the model bench starts up to four ngspice runs at once, so every run is held to two processors
CROSSING_CPUS ?= 0,1
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: setup $(CROSSING_LOGS)
	@grep -H "^exit " $(CROSSING_LOGS) || true
	@grep -H "^cpu_seconds = " build/crossings/*/spec/*/*/command.log || true

$(CROSSING_CONFIG): signoff/weiqpll.toml signoff/weiqpll.limits.toml pllsim/crossings.py
	PYTHONPATH=. $(PYTHON) -m pllsim.crossings $@
	signoff validate $@

# A missed row still leaves its log and the remaining runs go on. The exit code ends the log, and each
# run keeps its own folder of decks and logs.
build/crossings/%.log: | $(CROSSING_CONFIG)
	taskset -c $(CROSSING_CPUS) signoff sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@

plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py

clean:
	rm -rf build
