CONFIG := signoff/jessdm.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all modulator coefficients bench crossings test signoff check lock clean

all: check

# the whole modulator at typical: density, swings, power and CPU time
modulator:
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

coefficients:
	$(PYTHON) -m jessdm.coefficients

# one bench at one corner, for example: make bench BENCH=ota1_loop CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside ci
CROSSING_CORNERS := slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := ota1_loop ota1_linear ota2_loop ota2_linear integrator1_noise comparator_delay loop_delay bias_startup
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $$corner > build/crossings/$$corner.$$bench.log 2>&1; \
		tail -n +1 build/crossings/$$corner.$$bench.log; \
	done; done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the project's test command
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

lock:
	signoff lock

clean:
	rm -rf build
