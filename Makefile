CONFIG := signoff/ldo.toml
PYTHON ?= python3
TYPICAL_BENCHES := function burst loop servo codestep psrr power enable level

CROSSINGS := corners/crossings.toml
CROSSINGS_RUN := build/signoff/crossings
CROSSINGS_COMMAND := signoff run $(CROSSINGS) -j 2 --out $(CROSSINGS_RUN)

.PHONY: test pytest signoff typical $(addprefix typical-,$(TYPICAL_BENCHES)) typical-accuracy corners dr4 clean

# CI entry: known-answer tests of the measurements, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Whole circuit at the typical corner, one bench after another, figures printed
typical: $(addprefix typical-,$(TYPICAL_BENCHES)) typical-accuracy

# A missed row is reported and the next bench still runs; the gate is make test.
$(addprefix typical-,$(TYPICAL_BENCHES)): typical-%:
	signoff sim $(CONFIG) $* --corner tt || echo "typical-$*: a row was missed or the run failed, see above"

# nominal devices only; the sign-off runs 30 mismatch samples a corner
typical-accuracy:
	signoff sim $(CONFIG) accuracy --corner tt --samples 0 || echo "typical-accuracy: a row was missed or the run failed, see above"

# Crossed corners, outside CI, into doc/corners.md
# A missed row is tabulated and the target goes on; a bench with no value, or a run that signoff
# could not finish, fails the target. Two runs at a time, to share the machine.
corners:
	rm -rf $(CROSSINGS_RUN)
	status=0; $(CROSSINGS_COMMAND) || status=$$?; \
	$(PYTHON) tools/corners_table.py $(CROSSINGS) $(CROSSINGS_RUN) doc/corners.md --command "$(CROSSINGS_COMMAND)" --status $$status

# Loop bench with C_ff doubled and with Cc halved
dr4:
	tools/dr4.sh

clean:
	rm -rf build
