CONFIG := signoff/jessdm.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all modulator coefficients bench test signoff check lock clean

all: check

# the whole modulator at typical: density, swings, power and CPU time
modulator:
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

coefficients:
	$(PYTHON) -m jessdm.coefficients

# one bench at one corner, for example: make bench BENCH=ota1_loop CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
