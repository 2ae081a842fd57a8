# CHOTT: make demo runs the channel at typical; make test is CI.
PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := chott_sense chott_mirror chott_array
TRIM_RUN := build/signoff/chott.sim.trim/spec/trim/tt

.PHONY: demo test venv pytest pending layout signoff gmid tables array plots-layout crossings trim-time clean

$(VENV_PYTHON):
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet pytest numpy matplotlib gdstk

venv: $(VENV_PYTHON)

demo: layout
	signoff sim signoff/chott.toml trim --corner tt --samples 0
	$(VENV_PYTHON) tools/plot_tone.py $(TRIM_RUN) build/plots/tone_tt.png

test: pytest pending layout signoff

pytest: $(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

layout: $(VENV_PYTHON)
	$(VENV_PYTHON) layout/chott_layout.py $(DRAWN)

signoff: layout
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config; \
		echo "signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

# GENERATED FILES
gmid:
	$(PYTHON) tools/gmid.py

array:
	$(PYTHON) tools/gen_array.py

# trim gain table and curvature from the typical corner, drawn cells extracted
tables: layout
	$(PYTHON) tools/gen_trim_data.py

plots-layout: layout
	$(PYTHON_EXE) tools/plot_layout.py $(DRAWN)

# LONGER RUNS, RECORDED IN runs/
# each block's shortest bench once at the six crossings of signoff/crossings.toml; a
# bench that fails is recorded too
crossings: layout
	@mkdir -p runs && rm -f runs/crossings_status.txt
	@for bench in gain st headroom pm_ota pm_buf; do \
		echo "signoff sim signoff/crossings.toml $$bench"; \
		if signoff sim signoff/crossings.toml $$bench > runs/crossings_$$bench.txt 2>&1; \
		then echo "$$bench: ran" >> runs/crossings_status.txt; \
		else echo "$$bench: FAILED, see runs/crossings_$$bench.txt" >> runs/crossings_status.txt; fi; \
	done

# one trim at tt, timed
trim-time: layout
	@mkdir -p runs
	@bash -c 'TIMEFORMAT="%R"; { time signoff sim signoff/chott.toml trim --corner tt --samples 0 > runs/trim_time.log 2>&1; } 2> runs/trim_time.seconds'
	@echo "one trim at tt, core extracted: $$(cat runs/trim_time.seconds) s wall (signoff sim trim --corner tt --samples 0)" | tee runs/trim_time.txt
	@rm -f runs/trim_time.seconds

clean:
	rm -rf build $(VENV)
