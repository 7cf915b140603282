# osstank build and test
PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := signoff/lc_vco.toml

.PHONY: all venv gds spice test pytest signoff clean

all: gds spice

# Create the venv once, and again when the package's requirements change
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

gds: venv
	$(PY) -m osstank.build --only gds

spice: venv
	$(PY) -m osstank.build --only spice

pytest: venv
	$(PY) -m pytest -v -s

# Run pytest and every sign-off configuration, print the open list, then fail if either failed
test: all
	@status=0; \
	$(PY) -m pytest -v -s || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build
