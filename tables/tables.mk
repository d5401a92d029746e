PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) tables/sweep.py
