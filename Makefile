CONFIG := signoff/ldo.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
TYPICAL_BENCHES := function burst loop servo codestep psrr power enable level

.PHONY: test pytest signoff gds typical $(addprefix typical-,$(TYPICAL_BENCHES)) typical-accuracy dr4 clean

# CI entry: known-answer tests of the measurements, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Drawn core and its picture; sign-off reads build/gds/ldo_core.gds
gds: build/gds/ldo_core.gds doc/img/core_layout.png

build/gds/ldo_core.gds: layout/ldo_core.py
	$(PYTHON_EXE) layout/ldo_core.py $@

doc/img/core_layout.png: build/gds/ldo_core.gds layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py $< $@ $(LAYER_PROPERTIES)

# Whole circuit at the typical corner, one bench after another, figures printed
typical: $(addprefix typical-,$(TYPICAL_BENCHES)) typical-accuracy

# A missed row is reported and the next bench still runs; the gate is make test.
$(addprefix typical-,$(TYPICAL_BENCHES)): typical-%:
	signoff sim $(CONFIG) $* --corner tt || echo "typical-$*: a row was missed or the run failed, see above"

# nominal devices only; the sign-off runs 30 mismatch samples a corner
typical-accuracy:
	signoff sim $(CONFIG) accuracy --corner tt --samples 0 || echo "typical-accuracy: a row was missed or the run failed, see above"

# Loop bench with C_ff doubled and with Cc halved
dr4:
	tools/dr4.sh

clean:
	rm -rf build
