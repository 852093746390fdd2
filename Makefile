CONFIG := signoff/nukspur.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test loop loop-full osc signoff plots clean

all: build test

-include mk/rtl.mk

build: rtl

test: build rtl-test
	$(PYTHON) -m pytest -q tests

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-full:
	signoff sim $(CONFIG) loop_full --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plot_tuning.py build/signoff/nukspur.sim.osc/spec/osc/tt/bands.txt doc/plots/tuning.png
	$(PYTHON) scripts/plot_lock.py build/signoff/nukspur.sim.loop/spec/loop/tt doc/plots/lock.png

clean:
	rm -rf build
