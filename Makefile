PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/coral_rx.toml

.PHONY: gmid
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: tools/gmid/gmid.py
	$(PYTHON) tools/gmid/gmid.py --out build/gmid
