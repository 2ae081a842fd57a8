# CHOTT: make demo runs the channel at typical; make test is CI.
PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_RUN := build/signoff/chott.sim.trim/spec/trim/tt

.PHONY: demo test venv pytest pending signoff gmid tables array trim-time clean

$(VENV_PYTHON):
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet pytest numpy matplotlib

venv: $(VENV_PYTHON)

demo: $(VENV_PYTHON)
	signoff sim signoff/chott.toml trim --corner tt --samples 0
	$(VENV_PYTHON) tools/plot_tone.py $(TRIM_RUN) docs/plots/tone_tt.png

test: pytest pending signoff

pytest: $(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# GENERATED FILES
gmid:
	$(PYTHON) tools/gmid.py

array:
	$(PYTHON) tools/gen_array.py

tables:
	$(PYTHON) tools/gen_trim_data.py

# one trim at tt, timed; the result is kept in runs/
trim-time:
	@mkdir -p runs
	@bash -c 'TIMEFORMAT="%R"; { time signoff sim signoff/chott.toml trim --corner tt --samples 0 > runs/trim_time.log 2>&1; } 2> runs/trim_time.seconds'
	@echo "one trim at tt, schematic: $$(cat runs/trim_time.seconds) s wall (signoff sim trim --corner tt --samples 0)" | tee runs/trim_time.txt
	@rm -f runs/trim_time.seconds

clean:
	rm -rf build $(VENV)
