PYTHON ?= python3
VENV = .venv
RUN = $(VENV)/bin/python
UPWAVE = $(RUN) -m upwave.cli

.PHONY: library test bench extract check rings signoff histograms datasheets study pending clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --no-cache-dir -e .
	touch $@

library: $(VENV)/installed
	$(UPWAVE) library

extract: $(VENV)/installed
	$(UPWAVE) extract

test: $(VENV)/installed
	$(RUN) -m pytest -q tests

bench: $(VENV)/installed
	$(UPWAVE) bench $(BENCH)

check: library rings
	$(UPWAVE) check csm
	$(UPWAVE) check capacitance
	$(UPWAVE) check yosys
	$(UPWAVE) check sta
	$(UPWAVE) check rings

rings: library
	$(UPWAVE) rings

signoff:
	signoff run signoff/sky130_ring.toml

histograms:
	$(UPWAVE) histograms

datasheets:
	$(UPWAVE) datasheets

# the kit median of every corner on both model sets; the reference check fails where a corner misses,
# which the study reports rather than stops on
study: library
	$(UPWAVE) --models discrete library
	-signoff run signoff/sky130_ring_study.toml --only reference -D models=combined
	-signoff run signoff/sky130_ring_study.toml --only reference -D models=discrete
	$(UPWAVE) corners

pending: $(VENV)/installed
	$(UPWAVE) pending

clean:
	rm -rf build
