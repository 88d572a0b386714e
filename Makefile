CONFIG := signoff/jessdm.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all modulator coefficients bench test signoff check lock clean spectrum spectrum-nohrz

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

# transistor spectra outside CI, one core a corner, about 80 CPU minutes each;
# each run keeps its folder under build/spectrum/CORNER and its output in build/spectrum/CORNER.log
SPECTRUM := runs/spectrum.toml
SPECTRUM_CORNERS := tt slow_cold fast_hot

spectrum:
	$(MAKE) -k -j3 $(addprefix spectrum-,$(SPECTRUM_CORNERS))

spectrum-tt spectrum-slow_cold spectrum-fast_hot: spectrum-%:
	@mkdir -p build/spectrum
	signoff sim $(SPECTRUM) modulator_sine --corner $* --out build/spectrum/$* -j 1 > build/spectrum/$*.log 2>&1; \
	status=$$?; grep -E "^ *(cycles|sndr_db|hd2_dbc|hd3_dbc|x1_peak_v|x2_peak_v|cpu_min|signal_dbfs)\b" build/spectrum/$*.log | sed 's/^/$*: /'; exit $$status

# tt with the HRZ path tied off, on a patched copy of the project
spectrum-nohrz:
	rm -rf build/nohrz
	mkdir -p build/nohrz build/spectrum
	git ls-files -z | xargs -0 cp --parents -t build/nohrz
	patch -d build/nohrz -p1 < runs/nohrz.patch
	cd build/nohrz && signoff sim $(SPECTRUM) modulator_sine --corner tt --out build/spectrum/tt -j 1 > ../spectrum/nohrz.log 2>&1; \
	status=$$?; grep -E "^ *(cycles|sndr_db|hd2_dbc|hd3_dbc|x1_peak_v|x2_peak_v|cpu_min|signal_dbfs)\b" ../spectrum/nohrz.log | sed 's/^/nohrz: /'; exit $$status

clean:
	rm -rf build
