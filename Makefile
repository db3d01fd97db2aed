PYTHON ?= python3
CONFIG := signoff/weiqpll.toml
LOOP_RUN := build/signoff/weiqpll.sim.loop/spec/loop/tt
WIRE_CONFIG := build/wire2x/weiqpll.toml

.PHONY: setup test lock vco div loop settle-full plots wire-load clean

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

plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py

clean:
	rm -rf build
