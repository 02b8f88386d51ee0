# abipulse: the main job, the tests and the generated views.
#   make setup     the Python packages that the measurements import
#   make typical   the whole circuit at the typical corner: signoff's pulse
#                  bench, then its results table
#   make test      the measurement tests, and every generated file compared
#                  with a fresh copy from its generator
#   make ctrl      circuit/ctrl.sp from rtl/pulse_ctrl.sv (Yosys onto sg13g2_stdcell)
#   make stim      benches/stim_*.inc from their patterns
#   make layout    build/layout/mixer_core.gds from layout/mixer_core.py
#   make extract   its extraction, each MOS's fingers merged (the benches' netlist)
#   make layout-png  doc/mixer_core_layout.png from the same script
#   make crossings each block's shortest bench at the four crossings of
#                  crossings/corners.toml, two runs at a time (outside CI)
#   make budget    the pre-trim +/- mismatch split by device group, match and
#                  core benches on the schematic core, seeds 1 to 10 (outside CI)
#   make budget-check  the budget's all-on runs against the plain match bench

PYTHON ?= python3
export TMPDIR := /tmp

# KLayout's Python (the klayout module) and the kit's KLayout folder
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_ENV = PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# bench name : slot pattern (x settling, w warm-up +, + - 0 the symbols)
STIMS = pulse:x,x,w,+,+,-,-,0,+,0,- match:x,x,w,+,-,+,-,0,+,0,- \
        lo_off:x,x,0,0,0,0 stress:x,x,w,+,-,0

.PHONY: setup typical test check-generated ctrl stim layout extract layout-png crossings crossing-runs \
        budget budget-check

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

typical: setup extract
	signoff sim signoff/abipulse.toml pulse --corner tt
	cat build/signoff/abipulse.sim.pulse/spec/table.md

test: setup check-generated
	$(PYTHON) -m pytest -q tests

check-generated:
	rm -rf build/gen && mkdir -p build/gen
	$(PYTHON) tools/gen_ctrl.py rtl/pulse_ctrl.sv build/gen/ctrl.sp
	diff -u circuit/ctrl.sp build/gen/ctrl.sp
	for s in $(STIMS); do $(PYTHON) tools/gen_stim.py $${s%%:*} $${s#*:} build/gen || exit 1; done
	for s in $(STIMS); do diff -u benches/stim_$${s%%:*}.inc build/gen/stim_$${s%%:*}.inc || exit 1; done

ctrl: circuit/ctrl.sp

circuit/ctrl.sp: rtl/pulse_ctrl.sv tools/gen_ctrl.py
	$(PYTHON) tools/gen_ctrl.py rtl/pulse_ctrl.sv $@

stim:
	for s in $(STIMS); do $(PYTHON) tools/gen_stim.py $${s%%:*} $${s#*:} benches || exit 1; done

layout:
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/mixer_core.py build/layout/mixer_core.gds

extract: layout
	signoff extract signoff/mixer_core.toml mixer_core
	$(PYTHON) tools/merge_fingers.py build/extracted/mixer_core.spice circuit/mixer_core.sp build/extracted/mixer_core_merged.spice

layout-png:
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/mixer_core.py build/layout/mixer_core.gds --png doc/mixer_core_layout.png
# ---- crossings ----
# A run is CASE.CONFIG.BENCH: crossings/CONFIG.toml, BENCH at corner CASE.
# The stress bench runs only where vdd is 1.575 V.
CROSS_DIR = build/crossings
CROSS_VIEW ?=
CROSS_CASES = cold_high_supply hot_low_supply slow_fast_rc fast_slow_rc
CROSS_HIGH = cold_high_supply fast_slow_rc
CROSS_BENCHES = pulse steer_xfade trigen_ramp startup ptat_loop \
                $(if $(wildcard benches/ctat_loop.sp),ctat_loop)
CROSS_RUNS = $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CASES),$(c).abipulse.$(b))) \
             $(foreach c,$(CROSS_HIGH),$(c).abipulse.stress) \
             $(foreach c,$(CROSS_CASES),$(c).mixer_core.core $(c).mixer_core.tanks)

crossings: setup extract
	rm -rf $(CROSS_DIR)
	$(MAKE) -j2 crossing-runs
	$(PYTHON) tools/crossings.py $(CROSS_DIR) $(CROSS_RUNS)

crossing-runs: $(addprefix $(CROSS_DIR)/,$(addsuffix .log,$(CROSS_RUNS)))

# Every run finishes and leaves its exit code; tools/crossings.py judges.
$(CROSS_DIR)/%.log:
	@mkdir -p $(CROSS_DIR)
	run=$*; case=$${run%%.*}; rest=$${run#*.}; \
	signoff sim crossings/$${rest%%.*}.toml $${rest#*.} --corner $$case $(CROSS_VIEW) --samples 0 -j 1 \
	  --out $(CROSS_DIR)/$$run > $@.part 2>&1; echo $$? > $(CROSS_DIR)/$$run.rc; mv $@.part $@

# ---- error budget ----
# Each sample runs its bench once per mismatch configuration (tools/budget.py),
# two samples at a time; the summary is build/budget/summary.md.
BUDGET_DIR = build/budget
BUDGET_CORNERS ?= tt
BUDGET_SAMPLES ?= 10

budget: setup
	rm -rf $(BUDGET_DIR) && mkdir -p $(BUDGET_DIR)
	for c in $(BUDGET_CORNERS); do \
	  signoff sim crossings/budget.toml budget_core --schematic --corner $$c --samples $(BUDGET_SAMPLES) -j 2 \
	    --out $(BUDGET_DIR)/core_$$c > $(BUDGET_DIR)/core_$$c.log 2>&1 || { tail -5 $(BUDGET_DIR)/core_$$c.log; exit 1; }; \
	  signoff sim crossings/budget.toml budget --schematic --corner $$c --samples $(BUDGET_SAMPLES) -j 2 \
	    --out $(BUDGET_DIR)/match_$$c > $(BUDGET_DIR)/match_$$c.log 2>&1 || { tail -5 $(BUDGET_DIR)/match_$$c.log; exit 1; }; \
	done
	$(PYTHON) tools/budget.py summary match $(BUDGET_DIR)/match_*/spec/budget > $(BUDGET_DIR)/summary.md
	$(PYTHON) tools/budget.py summary core $(BUDGET_DIR)/core_*/spec/budget_core >> $(BUDGET_DIR)/summary.md
	cat $(BUDGET_DIR)/summary.md

# Seeds 1 and 2 of the plain match bench (four phases) against phase 0 of budget's all-on runs
budget-check: setup
	rm -rf $(BUDGET_DIR)/plain
	signoff sim signoff/abipulse.toml match --schematic --corner tt --samples 2 -j 2 --out $(BUDGET_DIR)/plain \
	  > $(BUDGET_DIR)/plain.log 2>&1 || { tail -5 $(BUDGET_DIR)/plain.log; exit 1; }
	$(PYTHON) tools/budget.py compare $(BUDGET_DIR)/plain/spec/match $(BUDGET_DIR)/match_tt/spec/budget
