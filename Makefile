PYTHON ?= python3
SPEC ?= signoff/dpa.limits.toml

.PHONY: all check signoff clean

all:
	$(PYTHON) -m luzline.cli size $(SPEC)

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/dpa.toml

clean:
	rm -rf build .pytest_cache
