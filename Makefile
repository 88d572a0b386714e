CONFIG := signoff/jessdm.toml
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
comma := ,
PYTHON ?= python3

.PHONY: all layout snapshot extract pairs modulator model coefficients bench crossings test signoff check check-models check-blocks lock clean spectrum spectrum-nohrz spectrum-peak skew-load yardstick runtime

all: check

# ota1, rcdac1, integrator1, ota2, rcdac2, integrator2 and bias into build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integrator1.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integrator2.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py

# one small png a drawn block, for the readme
SNAPSHOTS := integrator1 integrator2
snapshot: layout
	klayout -zz -rd cells=$(subst $(eval) ,$(comma),$(SNAPSHOTS)) -r layout/snapshot.py

# extracted ota1, rcdac1, ota2, rcdac2 and bias with their fingers merged, for the models configuration
# magic extracts every finger as a transistor of its own, which tripled the modulator's cpu time
extract: layout
	signoff extract signoff/integrator1.toml ota1 rcdac1
	$(PYTHON) -m jessdm.fingers build/extracted/ota1.spice build/extracted/ota1_merged.spice
	$(PYTHON) -m jessdm.fingers build/extracted/rcdac1.spice build/extracted/rcdac1_merged.spice
	signoff extract signoff/integrator2.toml ota2 rcdac2
	$(PYTHON) -m jessdm.fingers build/extracted/ota2.spice build/extracted/ota2_merged.spice
	$(PYTHON) -m jessdm.fingers build/extracted/rcdac2.spice build/extracted/rcdac2_merged.spice
	signoff extract signoff/bias.toml bias
	$(PYTHON) -m jessdm.fingers build/extracted/bias.spice build/extracted/bias_merged.spice

# wire capacitance of every mirrored net pair of the extracted integrator1, within 2 fF,
# and the two sides' centroids of ota1's input pair, tails and loads, read from its gds
pairs: extract
	signoff extract signoff/integrator1.toml integrator1
	$(PYTHON) -m jessdm.pairs build/extracted/integrator1.spice
	$(PYTHON) -m jessdm.centroids build/gds/ota1.gds

# the whole modulator at typical: density, swings, power and CPU time
modulator: extract
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER)

# verilator model of the loop, driven by python3 -m jessdm.model
# no flag may reorder or contract floating-point arithmetic, so that the bits stay those of the equations
MODEL_LANES := 6
MODEL_CFLAGS := -O3 -fno-math-errno -fno-trapping-math -DLANES=$(MODEL_LANES)
model:
	mkdir -p build/model
	verilator --cc --exe --build --build-jobs 1 -O2 -CFLAGS "$(MODEL_CFLAGS)" -GLANES=$(MODEL_LANES) \
		--output-split-cfuncs 1000 -Wall --top-module lanes --Mdir build/model \
		-o jessdm_model model/model_math.sv model/integrator.sv model/comparator.sv model/nrz_dac.sv \
		model/hrz_dac.sv model/input_noise.sv model/loop.sv model/lanes.sv model/harness.cpp

coefficients:
	$(PYTHON) -m jessdm.coefficients

# one bench at one corner, for example: make bench BENCH=ota1_loop CORNER=slow_cold
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside ci
CROSSING_CORNERS := slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := ota1_loop ota1_linear ota2_loop ota2_linear integrator1_noise comparator_delay loop_delay bias_startup
crossings: extract
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $$corner > build/crossings/$$corner.$$bench.log 2>&1; \
		tail -n +1 build/crossings/$$corner.$$bench.log; \
	done; done

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	for config in $(BLOCK_CONFIGS) $(CONFIG); do signoff run $$config || exit 1; done

# the project's test command: the configurations side by side, the whole modulator on all cores but two
# and the drawn blocks one after another on those two, because each run otherwise takes every core and its
# time-outs are wall-clock; each configuration's cpu time covers signoff and every simulation it ran.
# the two lanes are shell jobs and not make -j, whose flags the decimator flow's own make would inherit
CORES ?= $(shell nproc)
BLOCK_CORES := $(shell echo $$(( $(CORES) >= 4 ? 2 : 1 )))
MODEL_CORES := $(shell echo $$(( $(CORES) > $(BLOCK_CORES) ? $(CORES) - $(BLOCK_CORES) : 1 )))
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
TIMED = /usr/bin/time -f "cpu time of $(1): %U s user, %S s system, %e s wall"

check: test extract pairs
	@mkdir -p build/check
	@status=0; \
	$(MAKE) --no-print-directory check-models & models=$$!; \
	$(MAKE) --no-print-directory check-blocks || status=1; \
	wait $$models || status=1; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check-models:
	@$(call TIMED,$(CONFIG)) signoff run $(CONFIG) -j $(MODEL_CORES) > build/check/$(basename $(notdir $(CONFIG))).log 2>&1

check-blocks:
	@status=0; for config in $(BLOCK_CONFIGS); do \
		$(call TIMED,$$config) signoff run $$config -j $(BLOCK_CORES) > build/check/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; exit $$status

lock:
	signoff lock

# transistor spectra outside CI, one core a corner, about 80 CPU minutes each;
# each run keeps its folder under build/spectrum/CORNER and its output in build/spectrum/CORNER.log
SPECTRUM := runs/spectrum.toml
SPECTRUM_CORNERS := tt slow_cold fast_hot

spectrum: extract
	$(MAKE) -k -j3 $(addprefix spectrum-,$(SPECTRUM_CORNERS))

spectrum-tt spectrum-slow_cold spectrum-fast_hot: spectrum-%:
	@mkdir -p build/spectrum
	signoff sim $(SPECTRUM) modulator_sine --corner $* --out build/spectrum/$* -j 1 > build/spectrum/$*.log 2>&1; \
	status=$$?; grep -E "^ *(cycles|sndr_db|hd2_dbc|hd3_dbc|x1_peak_v|x2_peak_v|cpu_min|signal_dbfs)\b" build/spectrum/$*.log | sed 's/^/$*: /'; exit $$status

# the transistor loop near its own peak: tt at -3 dBFS
spectrum-peak: extract
	@mkdir -p build/spectrum
	signoff sim $(SPECTRUM) modulator_sine --corner tt --at amp_fs=0.7079 --out build/spectrum/tt_peak -j 1 > build/spectrum/tt_peak.log 2>&1; \
	status=$$?; grep -E "^ *(cycles|sndr_db|hd2_dbc|hd3_dbc|x1_peak_v|x2_peak_v|cpu_min|signal_dbfs)\b" build/spectrum/tt_peak.log | sed 's/^/tt_peak: /'; exit $$status

# tt with the HRZ path tied off, on a patched copy of the project
spectrum-nohrz: extract
	rm -rf build/nohrz
	mkdir -p build/nohrz/build build/spectrum
	git ls-files -z | xargs -0 cp --parents -t build/nohrz
	cp -r build/gds build/extracted build/nohrz/build/
	patch -d build/nohrz -p1 < runs/nohrz.patch
	cd build/nohrz && signoff sim $(SPECTRUM) modulator_sine --corner tt --out build/spectrum/tt -j 1 > ../spectrum/nohrz.log 2>&1; \
	status=$$?; grep -E "^ *(cycles|sndr_db|hd2_dbc|hd3_dbc|x1_peak_v|x2_peak_v|cpu_min|signal_dbfs)\b" ../spectrum/nohrz.log | sed 's/^/nohrz: /'; exit $$status

# dac1 skew with the drawn macro's d and db wire loads, on a patched copy of the project
skew-load: extract
	rm -rf build/dacload
	mkdir -p build/dacload/build
	git ls-files -z | xargs -0 cp --parents -t build/dacload
	cp -r build/gds build/extracted build/dacload/build/
	patch -d build/dacload -p1 < runs/dac_load.patch
	cd build/dacload && for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/jessdm.toml loop_delay --corner $$corner -j 1 | grep -E "^row (loop_delay|dac1_skew)"; done

# unit of the run-time budget: the release's modulator_dc deck at tt and +0.5 FS, built and run
# from the release's own commit in a worktree under build/, so it is timed on the machine at hand
YARDSTICK_COMMIT := 01c18ec
YARDSTICK := build/yardstick

$(YARDSTICK)/build/extracted/rcdac1_merged.spice:
	rm -rf $(YARDSTICK)
	git worktree prune
	git worktree add --detach $(YARDSTICK) $(YARDSTICK_COMMIT)
	$(MAKE) -C $(YARDSTICK) extract

yardstick: $(YARDSTICK)/build/extracted/rcdac1_merged.spice
	cd $(YARDSTICK) && /usr/bin/time -f "yardstick: %U s user and %S s system CPU, %e s wall, the whole command" \
		signoff sim signoff/jessdm.toml modulator_dc --corner tt --at vin_fs=0.5 --out build/run -j 1 | grep -E "^modulator_dc"

# CPU of each whole command (netlisting, ngspice and post) by /usr/bin/time: the release's deck prints
# ngspice's analysis time, which is elapsed time, and no CPU time of its own
runtime: extract $(YARDSTICK)/build/extracted/rcdac1_merged.spice
	@mkdir -p build/runtime
	@(cd $(YARDSTICK) && /usr/bin/time -f "command_cpu %U %S %e" signoff sim signoff/jessdm.toml modulator_dc --corner tt \
		--at vin_fs=0.5 --out build/run -j 1 > ../runtime/yardstick.log 2>&1) & \
	/usr/bin/time -f "command_cpu %U %S %e" signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=0.5 \
		--out build/runtime/present -j 1 > build/runtime/present.log 2>&1; wait
	@grep -hE "^modulator_dc" build/runtime/yardstick.log build/runtime/present.log
	@awk '/^modulator_dc / { runs++ } /^command_cpu / { cpu[n++] = $$2 + $$3 } \
		END { if (runs != 2 || n != 2 || cpu[0] <= 0) { print "runtime: a run gave no figures or no cpu time" > "/dev/stderr"; exit 1 } \
		printf "yardstick %.1f cpu s, present deck %.1f cpu s, %.3f yardstick\n", cpu[0], cpu[1], cpu[1] / cpu[0] }' \
		build/runtime/yardstick.log build/runtime/present.log

# sinc3 decimator: reference tests, Verilator bench, Icarus reset test and the routed block
# more bit streams for the bench, for example: make decimator-bench STREAMS=dout.txt
.PHONY: decimator decimator-bench decimator-reset decimator-flow

decimator: decimator-bench decimator-reset decimator-flow

decimator-bench:
	$(PYTHON) -m pytest -q tests/test_sinc3.py
	$(PYTHON) -m jessdm.sinc3 bench $(STREAMS)

decimator-reset:
	$(PYTHON) -m jessdm.sinc3 reset

decimator-flow:
	flow/run.sh

clean:
	rm -rf build
