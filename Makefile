# ============================================================================
# Makefile   set-up, tests and sign-off of the Stride channel
# ============================================================================

PYTHON   ?= python3
CONFIG   := signoff/stride.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: setup test tt chop-tt chop-records logic layout rules layout-png model signoff plots step crossings mismatch model-records compensation clean

# ----------------------------------------------------------------------------
# set-up, Python packages the scripts and tests import
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# tests of the measurement scripts
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# the channel's main job at tt, figures from the schematic
# ----------------------------------------------------------------------------
tt: setup
	signoff sim $(CONFIG) channel_ac --corner tt
	signoff sim $(CONFIG) channel_tran --corner tt
	signoff sim $(CONFIG) channel_ecg --corner tt

# the chopped channel's main job at tt, clocked, from the schematic
chop-tt: setup
	signoff sim verify/chop.toml chop_tran --corner tt --samples 0

# ----------------------------------------------------------------------------
# clock controller: synthesis onto sg13g2 and its SPICE netlist
# ----------------------------------------------------------------------------
logic:
	yosys -q -p "tcl scripts/stride_chop_ctrl_synth.tcl build/logic/stride_chop_ctrl.v"
	$(PYTHON) scripts/gates_to_spice.py build/logic/stride_chop_ctrl.v cells/stride_chop_ctrl.spice

# ----------------------------------------------------------------------------
# drawn OTA, the project's own layout rules on it, and its picture
# ----------------------------------------------------------------------------
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stride_ota.py

rules: layout
	$(PYTHON) layout/check_rules.py build/gds/stride_ota.gds

layout-png: layout
	$(PYTHON) layout/layout_png.py build/gds/stride_ota.gds --output doc/figures/stride_ota_layout.png

# ----------------------------------------------------------------------------
# channel model, compiled from Verilog-A
# ----------------------------------------------------------------------------
model: build/models/stride_channel.osdi

build/models/stride_channel.osdi: models/stride_channel.va
	mkdir -p build/models
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# full sign-off, as CI runs it, and the electrode-step configuration alone
# ----------------------------------------------------------------------------
signoff: setup rules model
	signoff run $(CONFIG)
	signoff run signoff/stride_ota.toml
	signoff run signoff/stride_step.toml
	signoff run signoff/stride_schematic.toml
	signoff run signoff/stride_chop.toml

# ----------------------------------------------------------------------------
# runs outside CI, each recorded in doc/records with its failures
# ----------------------------------------------------------------------------
step: setup layout
	-signoff run verify/step.toml
	$(PYTHON) scripts/record_runs.py verify/step.toml doc/records/step.txt

crossings: setup layout
	-signoff run verify/crossings.toml
	$(PYTHON) scripts/record_runs.py verify/crossings.toml doc/records/crossings.txt

mismatch: setup layout
	-signoff run verify/mismatch.toml
	$(PYTHON) scripts/record_runs.py verify/mismatch.toml doc/records/mismatch.txt

chop-records: setup
	-signoff sim verify/chop.toml chop_op chop_tran chop_hp chop_ecg chop_step chop_loop --corner tt --samples 0 --out build/chop_records 2>&1 | tee build/chop_records.log
	$(PYTHON) scripts/chop_record.py build/chop_records.log doc/records/chop_tt.txt

model-records: setup layout model
	-signoff run verify/model.toml
	$(PYTHON) scripts/record_runs.py verify/model.toml doc/records/model.txt
	$(PYTHON) scripts/compare_steps.py doc/records/step.txt doc/records/model.txt doc/records/step_comparison.txt

compensation: setup layout
	rm -rf build/compensation
	-signoff sim verify/compensation.toml compensation --corner tt --schematic --out build/compensation/schematic -j 1
	-signoff sim verify/compensation.toml compensation --corner tt --out build/compensation/extracted -j 1
	-signoff sim verify/compensation.toml compensation --corner ss_cold,ss_hot,ff_hot --schematic --out build/compensation/corners -j 1
	$(PYTHON) scripts/compensation_record.py build/compensation/schematic build/compensation/extracted build/compensation/corners doc/records/compensation.txt
	$(PYTHON) scripts/compensation_plot.py build/compensation/schematic doc/figures

# ----------------------------------------------------------------------------
# datasheet curves from signoff sim runs, transistors and model
# ----------------------------------------------------------------------------
plots: setup layout model
	$(PYTHON) scripts/datasheet_plots.py --simulate --runs build/plots --output doc/figures

clean:
	rm -rf build .pytest_cache
