# Alrmix: `make` runs conv at tt; `make test` is what CI runs.

CONFIG  := signoff/alrmix.toml
LAYOUT_CELLS := alrmix_comp alrmix_dac alrmix_bias alrmix_rfcouple alrmix_locouple
CONFIGS := signoff/alrmix.toml signoff/alrmix_powerup.toml signoff/alrmix_core.toml $(LAYOUT_CELLS:%=signoff/%.toml) signoff/alrmix_macro.toml
PYTHON  ?= python3
VENV    := build/venv
APT     := make g++ patch
LEAF_GDS := build/layout/alrmix_core.gds build/layout/alrmix_core_bare.gds $(LAYOUT_CELLS:%=build/layout/%.gds)
MACRO_GDS := build/layout/alrmix.gds build/layout/alrmix.lef build/layout/alrmix_bare.gds
LAYOUT_GDS := $(LEAF_GDS) $(MACRO_GDS)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

include rtl/sar.mk

# A recipe that fails leaves no target behind to pass for built next time.
.DELETE_ON_ERROR:

# the power-up and the leaves' configurations run beside the whole circuit's in `make test`
SHORT_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

.PHONY: all conv deps apt build model-osdi layout layout-alrmix_core $(LAYOUT_CELLS:%=layout-%) layout-alrmix layout-png signoff pytest pending test dr2 iip3 powerup-corners crossings crossings-record model-cal-check compression nf-spectrum offsets-record op-record cn-table cn-find macro-leak macro-leak-record macro-figures macro-nf-hot plots clean

all: conv

conv: $(VENV)/ready
	signoff sim $(CONFIG) conv --corner tt

# DEPENDENCIES
# apt only as root (CI); elsewhere the packages must already be there.
# Packages already there are not fetched again: deps is a prerequisite of several targets of one run.
apt:
	@if [ "$$(id -u)" = 0 ]; then \
	    dpkg -s $(APT) >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(APT) >/dev/null; }; \
	else \
	    for tool in make g++ patch; do command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; done; \
	fi
	@for tool in signoff ngspice verilator magic openvaf iverilog vvp openroad yosys klayout; do command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; done

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

deps: apt $(VENV)/ready

# BUILD
build: sar-cosim model-osdi $(LAYOUT_GDS)

# The Verilog-A model, compiled by OpenVAF for ngspice's OSDI loader.
MODEL_OSDI := build/model/alrmix.osdi
model-osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/alrmix.va
	mkdir -p build/model
	openvaf model/alrmix.va -o $@

# LAYOUT
# One Magic script a drawn leaf, run in build/layout (GDS only, never committed); the core's script also
# draws its bare twin. Each script names its unit cells after its block and deletes them first, so the
# scripts share the folder. build draws a cell only when its script or netlist is newer than its GDS.
# `make layout` (or layout-CELL) always redraws, because a planted fault patches these files in a copy
# whose GDS may carry any time stamp.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

define draw-core
mkdir -p build/layout
rm -f build/layout/alrmix_core.gds build/layout/alrmix_core_bare.gds
cd build/layout && $(MAGIC) ../../layout/alrmix_core.tcl </dev/null > magic_alrmix_core.log 2>&1
cd build/layout && $(MAGIC) ../../layout/alrmix_core.tcl bare </dev/null > magic_alrmix_core_bare.log 2>&1
test -s build/layout/alrmix_core.gds && test -s build/layout/alrmix_core_bare.gds
endef

define draw-cell
mkdir -p build/layout
rm -f build/layout/$(1).gds
cd build/layout && $(MAGIC) ../../layout/$(1).tcl </dev/null > magic_$(1).log 2>&1
test -s build/layout/$(1).gds
endef

build/layout/alrmix_core.gds build/layout/alrmix_core_bare.gds &: layout/alrmix_core.tcl layout/draw.tcl ip/alrmix_core.spice ip/alrmix_core_bare.spice
	$(draw-core)

$(LAYOUT_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl ip/%.spice layout/draw.tcl
	$(call draw-cell,$*)

# The macro reads the leaves' GDS and writes its own GDS, its LEF and its bare twin's GDS (around the core
# without Cn, for the LO leakage reference).
define draw-macro
rm -f $(MACRO_GDS)
cd build/layout && $(MAGIC) ../../layout/alrmix.tcl </dev/null > magic_alrmix.log 2>&1
cd build/layout && $(MAGIC) ../../layout/alrmix.tcl bare </dev/null > magic_alrmix_bare.log 2>&1
test -s build/layout/alrmix.gds && test -s build/layout/alrmix.lef && test -s build/layout/alrmix_bare.gds
endef

$(MACRO_GDS) &: layout/alrmix.tcl layout/draw.tcl $(LEAF_GDS)
	$(draw-macro)

layout: layout-alrmix_core $(LAYOUT_CELLS:%=layout-%)
	$(draw-macro)

layout-alrmix: $(LEAF_GDS)
	$(draw-macro)

layout-alrmix_core:
	$(draw-core)

$(LAYOUT_CELLS:%=layout-%): layout-%:
	$(call draw-cell,$*)

# docs/CELL.png for each drawn leaf and the macro, generated here from its GDS; commit them with a layout change.
layout-png: $(LAYOUT_GDS)
	for cell in alrmix_core $(LAYOUT_CELLS) alrmix; do \
	    $${PYTHON_EXE:-python3} layout/png.py build/layout/$$cell.gds docs/$$cell.png 900 || exit 1; \
	done

# SIGN-OFF
signoff: deps build
	@status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "wall time $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

pytest: deps build
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending (open rows):"; cat signoff/pending

# The power-up configuration (one long run), the drawn leaves' configurations and pytest run beside the
# whole circuit's configuration, each into its own log, which is printed once the long run ends.
test: deps build
	@mkdir -p build/ci
	@pids=; \
	 for config in $(SHORT_CONFIGS); do \
	     name=$$(basename $$config .toml); \
	     { start=$$(date +%s); signoff run $$config; rc=$$?; \
	       echo "wall time $$config: $$(( $$(date +%s) - start )) s"; exit $$rc; } > build/ci/$$name.log 2>&1 & pids="$$pids $$!"; \
	 done; \
	 python3 -m pytest -q tests > build/ci/pytest.log 2>&1 & tests=$$!; \
	 status=0; start=$$(date +%s); \
	 signoff run $(CONFIG) || status=1; \
	 echo "wall time $(CONFIG): $$(( $$(date +%s) - start )) s"; \
	 for pid in $$pids; do wait $$pid || status=1; done; \
	 for config in $(SHORT_CONFIGS); do cat build/ci/$$(basename $$config .toml).log; done; \
	 wait $$tests || status=1; cat build/ci/pytest.log; \
	 $(MAKE) --no-print-directory pending; \
	 exit $$status

# RECORDED RUNS OUTSIDE CI
# The gm pair at three lengths: gain, fT and the IIP3 its DC sweep implies (notes/gm-length.md).
dr2: deps
	signoff sim $(CONFIG) gm_sweep --corner tt
	python3 -m meas.pair build/signoff/alrmix.sim.gm_sweep/spec/gm_sweep/tt
	python3 benches/dr2_variants.py
	for tag in l0p3 l0p4 l0p5; do signoff sim build/dr2/$$tag.toml noise --corner tt,ss_hot & done; wait

# Two-tone IIP3 on the whole transistor circuit (extracted core), one run folder and one core a corner,
# then the model bench at the same corners. The transistor bench is not a CI bench, so a configuration
# outside signoff/ is generated for it. Figures go to runs/iip3.txt, and the recipe fails where the
# model's IIP3 lies more than 1 dB from the transistors', or either lies below -5 dBm.
IIP3_CORNERS := tt ss_cold ss_hot ff_hot
build/iip3.toml: $(CONFIG) Makefile
	@mkdir -p build
	@printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "iip3"\ndeck = "benches/iip3.spice"\npost = "python3 -m meas.iip3"\n' > $@

iip3: deps build build/iip3.toml
	@mkdir -p runs build/iip3
	@for corner in $(IIP3_CORNERS); do \
	    signoff sim build/iip3.toml iip3 --corner $$corner --out build/iip3/$$corner > build/iip3-$$corner.log 2>&1 & \
	done; wait
	@for corner in $(IIP3_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/iip3/model_$$corner > build/iip3-model-$$corner.log 2>&1 & \
	done; wait
	@{ echo "# generated by make iip3 (signoff sim build/iip3.toml iip3 and signoff sim $(CONFIG) model at each corner, with every drawn leaf extracted)"; \
	   for corner in $(IIP3_CORNERS); do \
	       grep -h "^iip3 " build/iip3-$$corner.log || echo "iip3 $$corner: no figures"; \
	       grep -h "^model " build/iip3-model-$$corner.log || echo "model $$corner: no figures"; \
	   done; \
	   for corner in $(IIP3_CORNERS); do \
	       transistors=$$(sed -n "s/^iip3 $$corner: iip3_dbm=\([-0-9.]*\),.*/\1/p" build/iip3-$$corner.log); \
	       model=$$(sed -n "s/^model $$corner: .* iip3_dbm=\([-0-9.]*\),.*/\1/p" build/iip3-model-$$corner.log); \
	       awk -v c=$$corner -v t="$$transistors" -v m="$$model" 'BEGIN { \
	           if (t == "" || m == "") { print "iip3 " c ": no comparison"; exit } \
	           d = m - t; if (d < 0) d = -d; \
	           printf "iip3 %s: transistors %.2f dBm, model %.2f dBm, apart %.2f dB%s%s\n", c, t, m, d, (d > 1 ? " (over 1 dB)" : ""), \
	               (t < -5 || m < -5 ? " (below -5 dBm)" : "") }'; \
	   done; } > runs/iip3.txt
	@cat runs/iip3.txt
	@! grep -q "no figures\|no comparison\|over 1 dB\|below -5 dBm" runs/iip3.txt

# Power-up with the minimum reset time at the corners CI does not run, one run folder and one core each.
# The figures are recorded in runs/powerup-corners.txt (generated here; commit it with the change).
POWERUP_CORNERS := ss_cold ss_hot ff_hot
POWERUP_CONFIG  := signoff/alrmix_powerup.toml
powerup-corners: deps build
	@mkdir -p runs
	@for corner in $(POWERUP_CORNERS); do \
	    signoff sim $(POWERUP_CONFIG) powerup --corner $$corner --out build/powerup/$$corner > build/powerup-$$corner.log 2>&1 & \
	done; wait
	@{ echo "# generated by make powerup-corners (signoff sim $(POWERUP_CONFIG) powerup at each corner)"; \
	   for corner in $(POWERUP_CORNERS); do grep -h "^powerup\|^row" build/powerup-$$corner.log || echo "$$corner: no figures"; done; } > runs/powerup-corners.txt
	@cat runs/powerup-corners.txt
	@! grep -q "missed\|no figures\|not measured" runs/powerup-corners.txt

# Each block's shortest bench at the crossing corners, CROSSING_JOBS runs at a time, one run folder each;
# trim takes two seeds, the fewest a mismatch run allows.
# The figures go to runs/crossings.txt (generated here; commit it with the change).
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_low ss_hot_low ff_hot_low ff_cold_high sf_hot fs_hot
CROSSING_BENCHES := conv comp startup startup_held stability trim
# the two-tone runs only where IIP3 is tightest (ss, -40 C, 1.62 V, res low), the bank's design table where
# most of the bank is in (the same corner, cap low)
CROSSING_EXTRA   := ss_cold_low:iip3 ss_cold_low:cn_cal
CROSSING_JOBS    ?= 2
CROSSING_RUNS = $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(corner):$(bench))) $(CROSSING_EXTRA)
crossings: deps build
	@mkdir -p runs build/crossings
	@for run in $(CROSSING_RUNS); do echo "$${run%%:*} $${run#*:}"; done \
	    | xargs -P $(CROSSING_JOBS) -n 2 sh -c 'seeds=; [ $$1 = trim ] && seeds="--samples 2"; \
	    signoff sim $(CROSSINGS) $$1 --corner $$0 -j 1 $$seeds --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; true'
	@$(MAKE) --no-print-directory crossings-record

crossings-record:
	@{ echo "# generated by make crossings (signoff sim $(CROSSINGS) BENCH --corner CORNER, one folder each under build/crossings)"; \
	   for run in $(CROSSING_RUNS); do \
	       corner=$${run%%:*}; bench=$${run#*:}; \
	       grep -h "^$$bench \|^row " build/crossings/$${corner}_$$bench.log || echo "$$corner $$bench: no figures"; \
	   done; } > runs/crossings.txt
	@cat runs/crossings.txt
	@! grep -q "missed\|no figures\|not measured" runs/crossings.txt

# The model_cal bench's offset and lowest step, and the held-quad offset, against longer runs of the whole
# circuit with the LO on, in the same deck and sample, at tt. The bench is not a CI bench, so a
# configuration outside signoff/ is generated for it.
# The figures go to runs/model-cal-check.txt (generated here; commit it with the change).
MODEL_CAL_CHECK := build/model_cal_check
model-cal-check: deps build
	@mkdir -p runs
	@printf 'include = "signoff/alrmix.toml"\n\n[[bench]]\nname = "model_cal_check"\ncommand = "python3 -m meas.model_cal check"\ncell = ["alrmix_core", "alrmix_rfcouple", "alrmix_locouple", "alrmix_bias", "alrmix_dac", "alrmix_comp"]\n' > build/model_cal_check.toml
	signoff sim build/model_cal_check.toml model_cal_check --corner tt --samples 3 -j 2 --out $(MODEL_CAL_CHECK) > $(MODEL_CAL_CHECK).log 2>&1; true
	@{ echo "# generated by make model-cal-check (signoff sim build/model_cal_check.toml model_cal_check --corner tt --samples 3)"; \
	   for folder in $(MODEL_CAL_CHECK)/spec/model_cal_check/tt_sample_*; do \
	       echo "$$(basename $$folder): $$(grep ' = ' $$folder/command.log | tr '\n' ' ' || echo no figures)"; \
	   done; } > runs/model-cal-check.txt
	@cat runs/model-cal-check.txt
	@test $$(grep -c "bench_error_mv = " runs/model-cal-check.txt) = 3

clean:
	rm -rf build

# DATASHEET CURVES
# Gain against RF power at tt, extracted core, into runs/compression.txt (generated here; commit it).
# Rows fail at the top levels, where the mixer is driven far into compression: signoff sim's exit status
# is left aside and the record must hold every level instead.
COMPRESSION_DBM := -40,-30,-25,-20,-15,-12,-10,-5
compression: deps build
	@mkdir -p runs
	-signoff sim $(CONFIG) conv --corner tt --at rf_dbm=$(COMPRESSION_DBM) -j 2 --out build/compression > build/compression.log 2>&1
	@{ echo "# generated by make compression (signoff sim $(CONFIG) conv --corner tt --at rf_dbm=$(COMPRESSION_DBM), extracted core)"; \
	   echo "rf_dbm gain_db"; \
	   awk -F, '$$1 == "gain_tt" { split($$2, at, "rf_dbm="); print at[2] + 0, $$3 }' build/compression/spec/values.csv | sort -n; } > runs/compression.txt
	@cat runs/compression.txt
	@test $$(grep -c '^-' runs/compression.txt) = 8

# The noise-figure estimate's output density against IF frequency at tt, into runs/nf-spectrum.txt.
nf-spectrum: deps build
	@mkdir -p runs
	signoff sim $(CONFIG) noise --corner tt --out build/nf-spectrum > build/nf-spectrum.log 2>&1
	@{ echo "# generated by make nf-spectrum (signoff sim $(CONFIG) noise --corner tt, extracted core)"; \
	   python3 -m meas.noise --spectrum build/nf-spectrum/spec/noise/tt; } > runs/nf-spectrum.txt
	@head -3 runs/nf-spectrum.txt

# The gm pair's operating point at the four corners, from the schematic core (an extraction renumbers the
# devices; at DC a capacitance-only extraction changes nothing), into runs/op.txt.
OP_CORNERS := tt,ss_cold,ss_hot,ff_hot
op-record: deps build
	@mkdir -p runs
	@printf 'include = "signoff/alrmix.toml"\n\n[[bench]]\nname = "op"\ndeck = "benches/op.spice"\n' > build/op.toml
	signoff sim build/op.toml op --corner $(OP_CORNERS) --schematic -j 2 --out build/op > build/op.log 2>&1
	@{ echo "# generated by make op-record (signoff sim build/op.toml op --corner $(OP_CORNERS) --schematic)"; \
	   grep -h "^op " build/op.log; } > runs/op.txt
	@cat runs/op.txt
	@test $$(grep -c "^op .*pair_ma=" runs/op.txt) = 4

# THE NEUTRALIZING BANK
# cn_cal at the four corners, at ss, -40 C, 1.62 V with res and cap low (benches/crossings.toml), and at tt
# process and 1.8 V at -40 and 105 C, one core each, CN_JOBS at a time. Each corner runs nominal, then
# with three mismatch samples in a second folder, because a configuration without rows at the corner
# runs only the samples. The 27 C code is the tt best code, held at every other corner. The two
# temperatures need a configuration outside signoff/, generated here. CN_VIEW=--schematic
# simulates the schematic core.
CN_VIEW  ?=
CN_JOBS  ?= 2
CN_CELLS := cell = ["alrmix_core", "alrmix_core_bare", "alrmix_rfcouple", "alrmix_locouple", "alrmix_bias", "alrmix_dac", "alrmix_comp"]
CN_TABLE_RUNS := $(CONFIG):tt $(CONFIG):ss_cold $(CONFIG):ss_hot $(CONFIG):ff_hot $(CROSSINGS):ss_cold_low \
                 build/cn-temperature.toml:tt_cold build/cn-temperature.toml:tt_hot
CN_TABLE_CORNERS := $(foreach run,$(CN_TABLE_RUNS),$(word 2,$(subst :, ,$(run))))
# tt process at -40 and 105 C, beside the configuration's own corners
build/cn-temperature.toml: $(CONFIG) Makefile
	@mkdir -p build
	@printf 'include = "$(CONFIG)"\n' > $@
	@for corner in tt_cold:-40 tt_hot:105; do \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "tt"\nvdd = 1.8\ntemp = %s\n' $${corner%%:*} $${corner#*:}; \
	done >> $@

cn-table: deps build build/cn-temperature.toml
	@mkdir -p runs build/cn-table
	@for run in $(CN_TABLE_RUNS); do echo "$${run%%:*} $${run#*:}"; done \
	    | xargs -P $(CN_JOBS) -n 2 sh -c 'start=$$(date +%s); \
	    signoff sim $$0 cn_cal --corner $$1 $(CN_VIEW) --out build/cn-table/$$1 > build/cn-table/$$1.log 2>&1; \
	    signoff sim $$0 cn_cal --corner $$1 --samples 3 -j 1 $(CN_VIEW) --out build/cn-table/$$1-samples > build/cn-table/$$1-samples.log 2>&1; \
	    echo "$$1 $$(( $$(date +%s) - start ))" > build/cn-table/$$1.seconds; true'
	@{ echo "# generated by make cn-table (signoff sim CONFIG cn_cal --corner CORNER$(CN_VIEW:%= %), then again with --samples 3 -j 1, folders under build/cn-table; $(if $(CN_VIEW),schematic core,extracted core))"; \
	   python3 -m meas.cn_record table $$(sed -n 's/^best_code = \([0-9]*\)$$/\1/p' build/cn-table/tt/spec/cn_cal/tt/command.log) \
	       $(foreach corner,$(CN_TABLE_CORNERS),$(corner)=build/cn-table/$(corner)/spec/cn_cal/$(corner),build/cn-table/$(corner)-samples/spec/cn_cal) \
	       || echo "cn_record: no table"; \
	   echo "wall time of each corner's two signoff sim runs, seconds:"; cat $(CN_TABLE_CORNERS:%=build/cn-table/%.seconds); \
	 } > runs/cn-table.txt
	@cat runs/cn-table.txt
	@! grep -q "no table" runs/cn-table.txt

# A part's bank code from the LO at the RF source (meas/cn_find.py) at tt and ss_cold over three seeds,
# each against the iso optimum of the same sample, with the LO at the RF source at the trim null for the
# found code, the tt best code held for every part and the bare core. The samples run CN_JOBS at a time and
# the corners one after the other. The bench is not a CI bench, so its configuration is generated here.
# Then cn_cal runs the same three samples at tt, -40 C and 105 C, for what each part's 27 C code gives at
# the other temperatures (runs/cn-temperature.txt). A sample is one part only if both benches draw the
# same mismatch, which the record checks on the iso optimum at 27 C.
CN_FIND_CORNERS := tt ss_cold
cn-find: deps build build/cn-temperature.toml
	@mkdir -p runs build/cn-find
	signoff sim $(CONFIG) cn_cal --corner tt $(CN_VIEW) --out build/cn-find/cal_tt > build/cn-find/cal_tt.log 2>&1
	@held=$$(sed -n 's/^best_code = \([0-9]*\)$$/\1/p' build/cn-find/cal_tt/spec/cn_cal/tt/command.log); \
	 test -n "$$held" || { echo "cn_cal at tt gave no best code"; exit 1; }; \
	 printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "cn_find"\ncommand = "python3 -m meas.cn_find --held %s --bare"\n%s\n' \
	     $$held '$(CN_CELLS)' > build/cn-find.toml
	@for corner in $(CN_FIND_CORNERS); do \
	    signoff sim build/cn-find.toml cn_find --corner $$corner --samples 3 -j $(CN_JOBS) $(CN_VIEW) --out build/cn-find/$$corner \
	        > build/cn-find/$$corner.log 2>&1; \
	done; true
	@{ echo "# generated by make cn-find (signoff sim build/cn-find.toml cn_find --corner CORNER --samples 3$(CN_VIEW:%= %); $(if $(CN_VIEW),schematic core,extracted core); $$(grep -o 'held [0-9]*' build/cn-find.toml) is the tt best code of cn_cal)"; \
	   python3 -m meas.cn_record find $(CN_FIND_CORNERS:%=build/cn-find/%); echo "status $$?"; } > runs/cn-find.txt
	signoff sim build/cn-temperature.toml cn_cal --corner tt,tt_cold,tt_hot --samples 3 -j $(CN_JOBS) $(CN_VIEW) \
	    --out build/cn-find/temperature > build/cn-find/temperature.log 2>&1 || true
	@{ echo "# generated by make cn-find (signoff sim build/cn-temperature.toml cn_cal --corner tt,tt_cold,tt_hot --samples 3$(CN_VIEW:%= %); $(if $(CN_VIEW),schematic core,extracted core); tt_cold is -40 C and tt_hot 105 C, both at 1.8 V; found_code is the sample's code from cn_find at tt, 27 C)"; \
	   python3 -m meas.cn_record temperature tt build/cn-find/tt build/cn-find/temperature; echo "status $$?"; } > runs/cn-temperature.txt
	@cat runs/cn-find.txt runs/cn-temperature.txt
	@grep -q "^status 0$$" runs/cn-find.txt && grep -q "^status 0$$" runs/cn-temperature.txt

# The model's offsets before and after the search, one line a seed, from the model_cal runs of a
# signoff run (by default the last `signoff run` here) into runs/offsets.txt; commit it with a note of that run.
OFFSETS_RUN ?= build/signoff/alrmix
OFFSETS_LABEL ?= $(OFFSETS_RUN)
offsets-record:
	@mkdir -p runs
	@{ echo "# generated by make offsets-record from the model_cal runs of $(OFFSETS_LABEL)"; \
	   echo "corner sample untrimmed_mv residual_mv"; \
	   for dir in $(OFFSETS_RUN)/spec/model_cal/*_sample_*; do \
	       awk -v name=$$(basename $$dir) '/^untrimmed_mv = /{ u = $$3 } /^residual_mv = /{ r = $$3 } \
	           END { if (u == "" || r == "") exit 1; split(name, part, "_sample_"); print part[1], part[2], u, r }' $$dir/command.log || exit 1; \
	   done | sort -k1,1 -k2,2n; } > runs/offsets.txt
	@test $$(grep -vc '^#\|^corner' runs/offsets.txt) = 80 || { echo "runs/offsets.txt: not 80 seeds"; exit 1; }
	@tail -n 3 runs/offsets.txt

# docs/*.png from the records in runs/ (generated here; commit them with the records).
plots: deps
	build/venv/bin/pip install -q --disable-pip-version-check -r docs/requirements.txt
	python3 docs/plots.py runs docs


# THE MACRO
# The LO at the RF source on the extracted macro at tt over three seeds (R14): each part's bank code found
# by cn_find, the LO at the trim null with that code and with the tt code held, and the bare macro at its
# own trim null. The configuration adds the bare twin and the bench to the macro's own. The record fails
# where a part's calibrated LO lies less than 10 dB under its bare one.
MACRO_CONFIG := signoff/alrmix_macro.toml
MACRO_LEAVES := "ip/alrmix_rfcouple.spice", "ip/alrmix_locouple.spice", "ip/alrmix_bias.spice", "ip/alrmix_dac.spice", "ip/alrmix_comp.spice"
CN_HELD := $(shell sed -n 's/^\.param cn_code=\([0-9]*\)$$/\1/p' benches/package.spice)
build/macro-leak.toml: $(MACRO_CONFIG) Makefile benches/package.spice
	@mkdir -p build
	@printf 'include = "$(MACRO_CONFIG)"\n\n[[cell]]\nname = "alrmix_bare"\nschematic = ["ip/alrmix_bare.spice", "ip/alrmix_core_bare.spice", %s]\nlayout = "build/layout/alrmix_bare.gds"\nparasitics = "c"\n\n[[bench]]\nname = "cn_find"\ncommand = "python3 -m meas.cn_find --held $(CN_HELD) --bare --macro"\ncell = ["alrmix", "alrmix_bare"]\n' \
	    '$(MACRO_LEAVES)' > $@

macro-leak: deps build build/macro-leak.toml
	@mkdir -p runs
	signoff sim build/macro-leak.toml cn_find --corner tt --samples 3 -j 3 --out build/macro-leak > build/macro-leak.log 2>&1; true
	@$(MAKE) --no-print-directory macro-leak-record

macro-leak-record:
	@{ echo "# generated by make macro-leak (signoff sim build/macro-leak.toml cn_find --corner tt --samples 3; the extracted macro and its bare twin; held $(CN_HELD) is the code in benches/package.spice)"; \
	   python3 -m meas.cn_record find build/macro-leak; echo "status $$?"; } > runs/macro-leak.txt
	@awk '$$1 == "corner" { for (i = 1; i <= NF; i++) column[$$i] = i; width = NF; next } \
	     width && NF == width && $$2 ~ /^[0-9]+$$/ { cut = $$column["lo_bare_dbm"] - $$column["lo_calibrated_dbm"]; \
	         printf "%s sample %s: calibrated %.1f dB under bare%s\n", $$1, $$2, cut, (cut < 10 ? " (under 10 dB)" : ""); n++ } \
	     END { if (n != 3) print "macro-leak: not three samples" }' runs/macro-leak.txt >> runs/macro-leak.txt
	@cat runs/macro-leak.txt
	@grep -q "^status 0$$" runs/macro-leak.txt && ! grep -q "under 10 dB\|not three samples" runs/macro-leak.txt

# Two-tone IIP3 and the noise-figure estimate at tt on the extracted macro, against the same benches on the
# leaves extracted under the schematic top, one run folder and one core each, into runs/macro-figures.txt.
build/macro-figures.toml: $(MACRO_CONFIG) Makefile
	@mkdir -p build
	@printf 'include = "$(MACRO_CONFIG)"\n\n[[bench]]\nname = "iip3"\ndeck = "benches/iip3.spice"\npost = "python3 -m meas.iip3"\n' > $@

macro-figures: deps build build/iip3.toml build/macro-figures.toml
	@mkdir -p runs build/macro-figures
	@for run in build/macro-figures.toml:iip3:macro $(MACRO_CONFIG):noise:macro build/iip3.toml:iip3:leaves $(CONFIG):noise:leaves; do \
	    set -- $$(echo $$run | tr ':' ' '); \
	    signoff sim $$1 $$2 --corner tt -j 1 --out build/macro-figures/$$3_$$2 > build/macro-figures/$$3_$$2.log 2>&1 & \
	done; wait
	@{ echo "# generated by make macro-figures (signoff sim build/macro-figures.toml iip3 and $(MACRO_CONFIG) noise --corner tt on the extracted macro; signoff sim build/iip3.toml iip3 and $(CONFIG) noise --corner tt on the leaves extracted under the schematic top)"; \
	   for run in macro_iip3 leaves_iip3 macro_noise leaves_noise; do \
	       grep -h "^iip3 \|^noise " build/macro-figures/$$run.log | sed "s/^/$${run%%_*} /" || echo "$$run: no figures"; \
	   done; } > runs/macro-figures.txt
	@cat runs/macro-figures.txt
	@! grep -q "no figures" runs/macro-figures.txt

# The noise-figure estimate of the extracted macro at the hot crossings beside its corners: ss at 1.98 V,
# ff and tt at 1.62 V, all at 105 C, one run folder and one core each, into runs/macro-nf-hot.txt. The
# corners need a configuration outside signoff/, generated here.
MACRO_NF_HOT := ss_hot_1v98:ss:1.98:high ff_hot_1v62:ff:1.62:low tt_hot_1v62:tt:1.62:
build/macro-nf-hot.toml: $(MACRO_CONFIG) Makefile
	@mkdir -p build
	@printf 'include = "$(MACRO_CONFIG)"\n' > $@
	@for corner in $(MACRO_NF_HOT); do \
	    set -- $$(echo $$corner | tr ':' ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = 105\n' $$1 $$2 $$3; \
	    [ -z "$$4" ] || printf 'res = "%s"\ncap = "%s"\n' $$4 $$4; \
	done >> $@

macro-nf-hot: deps build build/macro-nf-hot.toml
	@mkdir -p runs build/macro-nf-hot
	@for corner in $(MACRO_NF_HOT); do \
	    name=$${corner%%:*}; \
	    signoff sim build/macro-nf-hot.toml noise --corner $$name -j 1 --out build/macro-nf-hot/$$name > build/macro-nf-hot/$$name.log 2>&1 & \
	done; wait
	@{ echo "# generated by make macro-nf-hot (signoff sim build/macro-nf-hot.toml noise --corner CORNER on the extracted macro; ss_hot_1v98 is ss, 1.98 V, res and cap high, ff_hot_1v62 ff, 1.62 V, res and cap low, tt_hot_1v62 tt, 1.62 V, all at 105 C; bank code $(CN_HELD))"; \
	   for corner in $(MACRO_NF_HOT); do \
	       name=$${corner%%:*}; \
	       grep -h "^noise \|^row " build/macro-nf-hot/$$name.log || echo "$$name: no figures"; \
	   done; } > runs/macro-nf-hot.txt
	@cat runs/macro-nf-hot.txt
	@! grep -q "missed\|no figures\|not measured" runs/macro-nf-hot.txt
