PYTHON ?= python3
SPEC ?= signoff/dpa.limits.toml
INSTALLED = build/.installed

.PHONY: all check signoff sequences clean

all: $(INSTALLED)
	$(PYTHON) -m luzline.cli size $(SPEC)

check: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dpa.toml

sequences: all
	$(PYTHON) -m luzline.sequence

# the pinned packages, installed once for each change of pyproject.toml
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --no-input -q -e '.[test]'
	mkdir -p $(dir $@) && touch $@

clean:
	rm -rf build .pytest_cache
