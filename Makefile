# ---------------------------------------------------------------------------------------------------------
# Makefile: build, simulate and sign off the ARGIC macro
# ---------------------------------------------------------------------------------------------------------

# ---- settings ----
PYTHON ?= python3
CONFIG := signoff/argic.toml

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps run test pytest signoff signoff-core blocks lock linearity offset offset-blocks equivalence layout layout-png

# ---- set-up ----
# The Python packages that the benches and tests import; the EDA tools are the machine's.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- designing ----
run: deps layout
	signoff sim $(CONFIG) loop --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

signoff: layout
	@echo "== signoff/pending (open items, printed by every CI run) =="
	@cat signoff/pending
	@echo "== signoff run $(CONFIG) =="
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not end PASS or OPEN"; exit 1; }

layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/argic_sicore.tcl > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	@grep "argic_sicore size" build/layout/magic.log
	@test -s build/layout/argic_sicore.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/argic_sicore.gds doc/argic_sicore_layout.png

signoff-core: layout
	signoff run signoff/argic_sicore.toml 2>&1 | tee build/signoff-core.log
	@tail -n 1 build/signoff-core.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "core sign-off did not end PASS or OPEN"; exit 1; }

# The two configurations run side by side: the core's is short, and the macro's bounds the CI time.
test: deps pytest lock layout
	@mkdir -p build
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff-core signoff

blocks:
	for b in clkgen_tb cmp_tb trim_tb idd thd; do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

# The model's linearity: the model bench at tt gives the parameters, then 33 levels x 65536 clocks in Icarus.
# The bench's own printout (its run folder's command.log) is read; a missed row still leaves its figures, and
# benches/linearity.py fails when any parameter is missing from it.
MODEL_TT_LOG := build/signoff/argic.sim.model/spec/model/tt/command.log
linearity: layout
	@mkdir -p build/linearity
	rm -f $(MODEL_TT_LOG)
	-signoff sim $(CONFIG) model --corner tt 2>&1 | tee build/linearity/model_tt.log
	$(PYTHON) benches/linearity.py $(MODEL_TT_LOG) doc/linearity.csv doc/linearity.png

# The accuracy check in a configuration of its own, written to build/ (the CI configuration leaves it out).
# Outside CI
equivalence:
	@mkdir -p build
	cp $(CONFIG) build/equivalence.toml
	printf '\n[[bench]]\nname = "equivalence"\ncommand = "python3 benches/equivalence.py"\ncell = ["argic_bias", "argic_sicore", "argic_steer", "argic_cmp", "argic_fbdac", "argic_dem", "argic_trimdac", "argic_clkgen"]\nminutes = 180\n' >> build/equivalence.toml
	for c in tt ss_cold ff_hot; do signoff sim build/equivalence.toml equivalence --corner $$c || exit 1; done

offset:
	for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) offset --corner $$c -j 3 || exit 1; done

# The offset split by block in a configuration of its own, written to build/ (not in CI).
offset-blocks:
	@mkdir -p build
	cp $(CONFIG) build/offset_blocks.toml
	printf '\n[[bench]]\nname = "offset_blocks"\ncommand = "python3 benches/offset_blocks.py"\ncell = ["argic_bias", "argic_sicore", "argic_steer", "argic_cmp", "argic_fbdac", "argic_dem", "argic_trimdac", "argic_clkgen"]\nminutes = 60\n' >> build/offset_blocks.toml
	printf '\n[[spec]]\nname = "offset_blocks_sum"\nfigure = "offset_blocks.sum_of_blocks_na"\nstretch = true\nunit = "nA"\ncorners = ["tt"]\nreason = "a design study of the offset before trim"\nsamples = 10\nabout = "Offset before trim, sum of the blocks parts"\n' >> build/offset_blocks.toml
	signoff sim build/offset_blocks.toml offset_blocks --corner tt --samples 10 -j 3
