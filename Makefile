# abipulse: `make typical` is the main job and `make test` the tests; README lists the rest

PYTHON ?= python3
export TMPDIR := /tmp

# KLayout's Python (the klayout module) and the kit's KLayout folder
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_ENV = PDK_ROOT=$(PDK_ROOT) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# bench name : slot pattern (x settling, w warm-up +, + - 0 the symbols)
STIMS = pulse:h,h,w,+,+,-,-,0,+,0,- match:h,h,w,+,-,+,-,0,+,-,0,- \
        lo_off:x,x,0,0,0,0 stress:h,h,w,+,-,0 model:x,w,+,-

.PHONY: setup typical test check-generated ctrl stim layout extract layout-png crossings crossing-runs \
        logic flow model model-spectrum budget budget-check montecarlo match-phases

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

# ---- logic ----
# Icarus 13 or later: older releases in the system path lack the SystemVerilog the benches use.
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_DIR = build/logic

logic:
	@$(IVERILOG) -V 2>/dev/null | grep -Eq 'version (1[3-9]|[2-9][0-9])\.' || \
	  { echo "logic: Icarus Verilog 13 or later is needed" >&2; exit 1; }
	@rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/bench.vvp tb/pulse_ctrl_tb.sv rtl/pulse_ctrl.sv
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/reset.vvp tb/pulse_ctrl_reset_tb.sv rtl/pulse_ctrl.sv
	@$(VVP) -n $(LOGIC_DIR)/bench.vvp
	@$(VVP) -n $(LOGIC_DIR)/reset.vvp

flow:
	flow/run.sh

# ---- model ----
model: build/model/abipulse.osdi

build/model/abipulse.osdi: model/abipulse.va
	@mkdir -p build/model
	openvaf model/abipulse.va -o $@

model-spectrum: setup extract model
	signoff sim signoff/abipulse.toml model --corner tt --out build/model/sim
	$(PYTHON) -m model.spectrum build/model/sim build/model/spectrum doc/model_spectrum.png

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

# Seeds 1 and 2 of the plain match bench at LO phase 0 against budget's all-on runs
budget-check: setup
	rm -rf $(BUDGET_DIR)/plain
	signoff sim signoff/abipulse.toml match --schematic --corner tt --samples 2 --at lo_ph=0 -j 2 --out $(BUDGET_DIR)/plain \
	  > $(BUDGET_DIR)/plain.log 2>&1 || { tail -5 $(BUDGET_DIR)/plain.log; exit 1; }
	$(PYTHON) tools/budget.py compare $(BUDGET_DIR)/plain/spec/match $(BUDGET_DIR)/match_tt/spec/budget

# ---- match over seeds ----
# Seeds 1 to MC_SAMPLES of the match bench (at its LO phase, 135 degrees) at
# MC_CORNERS, side by side with MC_JOBS cores each; a seed that fails its
# measurement is kept as a miss.
MC_DIR = build/montecarlo
MC_SAMPLES ?= 30
MC_CORNERS ?= slow tt fast
MC_JOBS ?= 3

montecarlo: setup extract
	rm -rf $(MC_DIR) && mkdir -p $(MC_DIR)
	for c in $(MC_CORNERS); do \
	  { signoff sim signoff/abipulse.toml match --corner $$c --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	    --out $(MC_DIR)/$$c > $(MC_DIR)/$$c.log 2>&1; echo $$? > $(MC_DIR)/$$c.rc; } & \
	done; wait
	$(PYTHON) tools/montecarlo.py --samples $(MC_SAMPLES) $(foreach c,$(MC_CORNERS),$(c)=$(MC_DIR)/$(c)) \
	  > $(MC_DIR)/record.md
	cat $(MC_DIR)/record.md

# ---- seeds at four LO phases ----
# CI runs the seeds at the match deck's phase and the nominal rows at all
# four; this runs seeds 1 to 10 at all four, one corner after another, and
# prints signoff's tables (results in doc/montecarlo.md).
PH_DIR = build/match-phases
PH_CORNERS ?= slow tt fast

match-phases: setup extract
	rm -rf $(PH_DIR) && mkdir -p $(PH_DIR)
	st=0; for c in $(PH_CORNERS); do \
	  signoff sim signoff/abipulse.toml match --corner $$c --samples 10 --at lo_ph=0,45,90,135 -j $(MC_JOBS) \
	    --out $(PH_DIR)/$$c > $(PH_DIR)/$$c.log 2>&1 || st=1; tail -n 25 $(PH_DIR)/$$c.log; \
	done; exit $$st
