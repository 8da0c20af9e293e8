# Pepper-trip build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

.PHONY: all test pytest signoff sim bench lock clean layout layout-png rules netlists crossings-config crossings crossings-model source-impedance offset-corners spread settle logic flow curves stack energy mux-table results

all: test

# CI: unit tests, then every sign-off configuration, then the open items
test: pytest layout rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn cells are judged from freshly built GDS
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# whole monitor at one corner, all four channels, on the extracted core
sim: layout
	$(SIGNOFF) sim signoff/pepper_trip.toml monitor --corner $(CORNER)

# one bench at one corner: make bench BENCH=latency CORNER=slow
bench: layout
	$(SIGNOFF) sim signoff/pepper_trip.toml $(BENCH) --corner $(CORNER)

lock:
	$(SIGNOFF) lock

# comparator and phase_gen GDS in build/layout, from the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/png.py

# own measurement of LU.b and the wide-metal spacing rules on the drawn core
rules:
	$(PYTHON) layout/rules.py build/layout/comparator.gds build/layout/phase_gen.gds

# logic bench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

# the logic through the stock OpenROAD flow at the slow and fast corners: make flow NUM_CORES=2
flow:
	$(PYTHON) flow/run.py

# trip-probability tables of every code and channel in build/curves, and the datasheet's plots
curves: layout
	@mkdir -p build; status=0; \
	$(SIGNOFF) sim signoff/pepper_trip.toml model -j $(JOBS) --out build/curves_runs > build/curves.log 2>&1 || status=$$?; \
	cat build/curves.log; \
	$(PYTHON) -m model.curves build/curves_runs/spec/model/*/model.json --tables build/curves --plots doc || exit $$?; \
	exit $$status

# Datasheet tables from offline/datasheet.toml, two runs at a time. The stack and mux tables
# use the schematics for their device names, the energy table the drawn core.
stack:
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/stack.commit; \
	$(SIGNOFF) sim offline/datasheet.toml stack --corner slow,fast,hot_low,typ,ss_125c_1v08,ff_m40c_1v32,ff_125c_1v08,ss_m40c_1v32,ss_m40c_1v08_bcs,ff_125c_1v32_wcs --schematic -j 2 --out build/stack > build/stack.log 2>&1 || status=$$?; \
	head -c 2000 build/stack.log; echo; \
	$(PYTHON) doc/datasheet.py stack build/stack doc/stack.rst --log build/stack.log --commit build/stack.commit || exit $$?; \
	exit $$status

energy: layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/energy.commit; \
	$(SIGNOFF) sim offline/datasheet.toml energy --corner typ,slow,fast,hot_low -j 2 --out build/energy > build/energy.log 2>&1 || status=$$?; \
	cat build/energy.log; \
	$(PYTHON) doc/datasheet.py energy build/energy doc/energy.rst --log build/energy.log --commit build/energy.commit || exit $$?; \
	exit $$status

mux-table:
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/mux_table.commit; \
	$(SIGNOFF) sim offline/datasheet.toml mux_table --corner slow,fast --schematic -j 2 --out build/mux_table > build/mux_table.log 2>&1 || status=$$?; \
	cat build/mux_table.log; \
	$(PYTHON) doc/datasheet.py mux build/mux_table doc/mux_sizing.rst --log build/mux_table.log --commit build/mux_table.commit || exit $$?; \
	exit $$status

# generated netlists
netlists:
	$(PYTHON) spice/ladder.py

# Runs outside CI whose tables are kept in doc/, failures too. Each table is written before
# the target passes on signoff's exit status, and names the commit recorded before its runs started;
# the generators refuse a table whose checkout changed while it ran.
JOBS ?= 3

# rerun after every change to the benches or rows of signoff/pepper_trip.toml
crossings-config:
	$(PYTHON) crossings/make_config.py

crossings: crossings-config layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/crossings.commit; \
	$(SIGNOFF) run crossings/pepper_trip_crossings.toml -j $(JOBS) --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	$(PYTHON) doc/tables.py build/crossings doc/crossings.rst --log build/crossings.log --commit build/crossings.commit --title "Corner crossings" \
		--about "Every bench of the sign-off configuration, run once at each crossing of process, supply, temperature and passives that the sign-off corners leave out, with the comparator and phase_gen extracted from the drawn layout, and judged by signoff run on crossings/pepper_trip_crossings.toml against the same rows. Rows that the specification sets at one corner are held at every crossing here." || exit $$?; \
	exit $$status

# the model alone at every crossing, two crossings at a time, each with its own three ngspice runs
crossings-model: crossings-config layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/crossings_model.commit; \
	$(SIGNOFF) sim crossings/pepper_trip_crossings.toml model -j 2 --out build/crossings_model > build/crossings_model.log 2>&1 || status=$$?; \
	cat build/crossings_model.log; \
	$(PYTHON) doc/tables.py build/crossings_model doc/crossings_model.rst --log build/crossings_model.log --commit build/crossings_model.commit --title "Error model at the crossings" \
		--about "The model bench alone, run once at each crossing of process, supply, temperature and passives that the sign-off corners leave out (signoff sim on crossings/pepper_trip_crossings.toml, comparator and phase_gen extracted from the drawn layout). The same model runs inside make crossings, whose table judges it with every other row." || exit $$?; \
	exit $$status

source-impedance: layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/source_impedance.commit; \
	$(SIGNOFF) sim signoff/pepper_trip.toml trip --at code=15 --at rsrc=500,2000 -j $(JOBS) --out build/source_impedance > build/source_impedance.log 2>&1 || status=$$?; \
	cat build/source_impedance.log; \
	$(PYTHON) doc/tables.py build/source_impedance doc/source_impedance.rst --log build/source_impedance.log --commit build/source_impedance.commit --title "Trip error against source impedance" \
		--about "The trip bench at code 15 (0.80 V) with the rail source at 500 Ohm and at 2 kOhm in place of 1 kOhm, at the typ, slow and fast corners (signoff sim). The replica path in the ladder matches a 1 kOhm source, so these runs show how much of the common-mode kick it still cancels when the source differs." || exit $$?; \
	exit $$status

offset-corners: layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/offset_corners.commit; \
	$(SIGNOFF) sim signoff/pepper_trip.toml offset --corner slow,fast --samples 20 --at vcm=0.65,0.96 -j $(JOBS) --out build/offset_corners > build/offset_corners.log 2>&1 || status=$$?; \
	cat build/offset_corners.log; \
	$(PYTHON) doc/tables.py build/offset_corners doc/offset_corners.rst --log build/offset_corners.log --commit build/offset_corners.commit --title "Offset at the slow and fast corners" \
		--about "The offset bench with 20 fixed-seed mismatch samples at a common mode of 0.65 and of 0.96 V, at the slow and fast corners (signoff sim). The sign-off rows take the offset sigma at typical only." || exit $$?; \
	exit $$status

# 20 mismatch samples of the whole monitor's falling trip point at hot_low, codes 23 and 31, two runs
# at a time, then the model at hot_low, and their sigmas side by side (about 40 minutes)
spread: layout
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/spread.commit; \
	$(SIGNOFF) sim offline/spread.toml trip --corner hot_low -j 2 --out build/spread > build/spread.log 2>&1 || status=$$?; \
	$(SIGNOFF) sim offline/spread.toml model --corner hot_low --out build/spread_model >> build/spread.log 2>&1 || status=$$?; \
	cat build/spread.log; echo "runs started on commit $$(cat build/spread.commit)"; \
	$(PYTHON) -m model.spread build/spread/spec/values.csv build/spread_model/spec/model/hot_low/model.json || exit $$?; \
	exit $$status

settle:
	@mkdir -p build; status=0; \
	git describe --always --dirty > build/settle.commit; \
	$(SIGNOFF) sim offline/settle.toml settle -j $(JOBS) --out build/settle > build/settle.log 2>&1 || status=$$?; \
	cat build/settle.log; \
	$(PYTHON) doc/tables.py build/settle doc/settle.rst --log build/settle.log --commit build/settle.commit --title "Reference settling" \
		--about "The ladder with the clocked comparator on ref (signoff sim on offline/settle.toml): the time until ref, read at each evaluation start, stays within 0.5 mV of its settled value, after power-up with an empty hold cap and after a full-scale code step, at codes 0 and 31, at the four sign-off corners and six crossings. These times set the logic's reset and code-change masks." || exit $$?; \
	exit $$status

# doc/results.rst from the last signoff run on signoff/pepper_trip.toml, with what that run
# printed: make results RESULTS_LOG=FILE RESULTS_RUN="the clean-clone CI run on commit X"
RESULTS_RUN ?= the last signoff run in this checkout
results:
	@test -n "$(RESULTS_LOG)" || { echo "make results: set RESULTS_LOG to what signoff run printed" >&2; exit 1; }
	$(PYTHON) doc/tables.py build/signoff/pepper_trip doc/results.rst --log $(RESULTS_LOG) --title "Sign-off results" \
		--about "Every row of signoff run on signoff/pepper_trip.toml in $(RESULTS_RUN), as the run summed it up, and every value it judged, with the comparator and phase_gen extracted from the drawn layout and mux4, ladder and sr_latch as schematics. The rows still open are listed with their reasons in signoff/pending."

clean:
	rm -rf build
