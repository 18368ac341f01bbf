PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := quad_hybrid emitter_array_8 emitter_array_4
# DC cells: signoff extracts them with Magic, so our own extraction leaves them out
DC_CELLS := nmos_mirror guard_ring guard_ring_ntap
CONFIGS := signoff/quad_hybrid.toml signoff/branch_amplifier.toml signoff/bias_trim.toml

.PHONY: all venv views gds netlists pex netcompare check-layout model-check signoff test mypy pytest clean device-msg \
	branch-study

all: views pex

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

views: gds netlists

# The kit's PCell library writes a preprocessed module under a fixed name in the temp folder, so
# KLayout runs side by side (signoff's fault copies) each get a temp folder of their own.
gds:
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r scripts/draw.py -rd root=$(CURDIR) -rd build=build; \
		status=$$?; rm -rf $$scratch; exit $$status

netlists: venv
	$(PYTHON) scripts/netlists.py build

pex: views
	@for cell in $(CELLS); do \
		$(PYTHON) -m ustor_quad.extract $$cell --gds build/gds/$$cell.gds \
			--schematic build/views/$$cell.spice --out build/pex || exit 1; \
	done

# the committed LVS view against the model view just written
netcompare: netlists
	@for cell in $(CELLS) nmos_mirror; do \
		$(PYTHON) -m ustor_quad.netcompare --lvs views/$$cell.spice --model build/spice/$$cell.spice \
			--cell $$cell || exit 1; \
	done

# every MOS and npn13G2 group inside a closed guard ring tied to its rail
check-layout: gds
	$(PYTHON) -m ustor_quad.layout_check $(foreach cell,$(CELLS) $(DC_CELLS),build/gds/$(cell).gds:$(cell))

model-check: netlists pex
	$(PYTHON) -m ustor_quad.model_check --cell quad_hybrid --model build/spice/quad_hybrid.spice --extracted build/pex/quad_hybrid.spice --sidecar build/pex/quad_hybrid.lk --folder build/model_check

signoff: views pex netcompare check-layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# STUDIES, outside signoff and CI
device-msg: venv pex
	@mkdir -p build/device_msg
	$(PYTHON) -m ustor_quad.benches.device_msg --out build/device_msg --count 8 --count 4 \
		--array emitter_array_8 --array emitter_array_4 > build/device_msg/points.txt
	@cat build/device_msg/points.txt

ATTEMPT ?= three_matched
branch-study: venv
	$(PYTHON) -m ustor_quad.analysis.branch_study --attempt $(ATTEMPT)

test: pytest mypy

pytest: venv
	$(PYTHON) -m pytest -q -rxX

mypy: venv
	$(PYTHON) -m mypy

clean:
	rm -rf build
