CONFIG := signoff/ldo.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
TYPICAL_BENCHES := function burst loop servo codestep staircase psrr power enable level model

CROSSINGS := corners/crossings.toml
CROSSINGS_RUN := build/signoff/crossings
CORNERS_JOBS ?= 2
CROSSINGS_COMMAND := signoff run $(CROSSINGS) -j $(CORNERS_JOBS) --out $(CROSSINGS_RUN)

.PHONY: test pytest signoff gds core-rc model typical corners map bursts cards dr4 clean

# CI entry: known-answer tests of the measurements, the drawn core, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The core alone first (DRC, LVS, extraction, accuracy_core), then the regulator with the extracted core
signoff: gds build/sim/ldo_core.spice model
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

# Drawn core and its picture; sign-off reads build/gds/ldo_core.gds
gds: build/gds/ldo_core.gds doc/img/core_layout.png

build/gds/ldo_core.gds: layout/ldo_core.py
	$(PYTHON_EXE) layout/ldo_core.py $@

# Magic's extraction without the shorted dummies, simulated by every configuration
build/sim/ldo_core.spice: build/gds/ldo_core.gds tools/strip_dummies.py
	signoff extract signoff/ldo_core.toml ldo_core -D netlist=
	$(PYTHON) tools/strip_dummies.py build/extracted/ldo_core.spice $@

doc/img/core_layout.png: build/gds/ldo_core.gds layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $< $@ $(LAYER_PROPERTIES)

# Core bench at tt with nominal devices on Magic's extraction with resistance, against the same
# extraction with capacitance only, outside CI. Both keep their dummies so that only the wires differ.
# The two runs go side by side; a run that fails or a log without every code fails the target.
CORE_RC := build/core_rc

core-rc: gds
	rm -rf $(CORE_RC)
	signoff sim signoff/ldo_core.toml core --corner tt --samples 0 -D netlist= --out $(CORE_RC)/c > $(CORE_RC).c.log 2>&1 & capacitance=$$!; \
	status=0; signoff sim signoff/ldo_core.toml core --corner tt --samples 0 -D netlist= -D parasitics=rc --out $(CORE_RC)/rc > $(CORE_RC).rc.log 2>&1 || status=$$?; \
	wait $$capacitance || status=$$?; \
	if [ $$status -ne 0 ]; then cat $(CORE_RC).c.log $(CORE_RC).rc.log; echo "core-rc: a core bench run failed"; exit 1; fi
	$(PYTHON) tools/core_rc.py $(CORE_RC)/c/spec/core/tt/run.log $(CORE_RC)/rc/spec/core/tt/run.log

# Verilog-A model for the model bench
# OpenVAF compiles for the host's own CPU unless told otherwise, and native code is not used here.
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# Whole circuit at the typical corner, one bench after another, figures printed.
# A missed row is reported and the next bench still runs; a bench that crashed or
# gave no value fails the target at its end. Accuracy runs nominal devices only.
typical: gds build/sim/ldo_core.spice model
	@mkdir -p build/typical; broken=""; \
	for bench in $(TYPICAL_BENCHES) accuracy; do \
	  samples=""; [ $$bench = accuracy ] && samples="--samples 0"; \
	  signoff sim $(CONFIG) $$bench --corner tt $$samples > build/typical/$$bench.log 2>&1; status=$$?; \
	  cat build/typical/$$bench.log; \
	  if [ $$status -gt 1 ] || grep -q "not measured" build/typical/$$bench.log; then broken="$$broken $$bench"; fi; \
	done; \
	if [ -n "$$broken" ]; then echo "typical: no value from$$broken"; exit 1; fi

# Crossed corners, outside CI, into doc/corners.md
# A missed row is tabulated and the target goes on; a bench with no value, or a run that signoff
# could not finish, fails the target. Two runs at a time by default, to share the machine.
corners: gds build/sim/ldo_core.spice
	rm -rf $(CROSSINGS_RUN)
	status=0; $(CROSSINGS_COMMAND) || status=$$?; \
	$(PYTHON) tools/corners_table.py $(CROSSINGS) $(CROSSINGS_RUN) doc/corners.md --command "$(CROSSINGS_COMMAND)" --status $$status

# Records of the model alone, outside CI, at tt and at ss_hot, the corner of the slowest code step.
# Each corner fits the model from the model bench's block benches, then runs the whole record on it.
# A run that fails, or a record with a missing value, fails the target.
# SIM_FLAGS=--schematic runs them on the schematic core, with no layout built, while the drawn
# core does not match its schematic.
RECORDS := model/records.toml
RECORD_CORNERS := tt,ss_hot
RECORD_JOBS ?= 2
SIM_FLAGS ?=
CORE_BUILD := $(if $(findstring --schematic,$(SIM_FLAGS)),,gds build/sim/ldo_core.spice)

map: $(CORE_BUILD) model
	rm -rf build/map build/signoff/ldo.sim.codestep
	signoff sim $(RECORDS) map --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) $(SIM_FLAGS)
	status=0; signoff sim $(CONFIG) codestep --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) $(SIM_FLAGS) || status=$$?; \
	if [ $$status -gt 1 ]; then echo "map: the transistor codestep run failed"; exit 1; fi
	$(PYTHON) tools/model_records.py map-report --out build/map --corners $(RECORD_CORNERS)

bursts: $(CORE_BUILD) model
	rm -rf build/bursts
	signoff sim $(RECORDS) bursts --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) $(SIM_FLAGS)
	$(PYTHON) tools/model_records.py bursts-report --out build/bursts --corners $(RECORD_CORNERS)

# Fitted model cards of every corner (model/cards), written from the model bench's runs, and the
# model's defaults from the tt card. A missed model_agreement still writes its card, which records
# the error; a run that gave no card fails the target.
CARD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CARD_RUNS := build/signoff/ldo.sim.model/spec/model

cards: $(CORE_BUILD) model
	rm -rf $(CARD_RUNS)
	status=0; signoff sim $(CONFIG) model --corner $(CARD_CORNERS) -j $(RECORD_JOBS) $(SIM_FLAGS) || status=$$?; \
	if [ $$status -gt 1 ]; then echo "cards: the model bench failed"; exit 1; fi
	$(PYTHON) tools/model_cards.py $(CARD_RUNS) model/cards --corners $(CARD_CORNERS)
	$(MAKE) model

# Loop bench with C_ff doubled and with Cc halved
dr4: gds build/sim/ldo_core.spice
	tools/dr4.sh

clean:
	rm -rf build
