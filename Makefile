# ============================================================================
# Makefile   set-up, tests and sign-off of the Stride channel
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/stride.toml

.PHONY: setup test tt signoff step clean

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

# ----------------------------------------------------------------------------
# full sign-off, as CI runs it, and the electrode-step configuration alone
# ----------------------------------------------------------------------------
signoff: setup
	signoff run $(CONFIG)
	signoff run signoff/stride_step.toml

step: setup
	signoff run signoff/stride_step.toml

clean:
	rm -rf build .pytest_cache
