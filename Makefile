# ATOLL build

PY := .venv/bin/python
VENV := .venv/requirements.txt
JOBS ?= $(shell nproc)
CONFIG := signoff/atoll.toml

.PHONY: all build cells views check test signoff mismatch clean
.NOTPARALLEL:

all: build

# Make the virtual environment
# The copy of requirements.txt is written last, so an install that fails is tried again.
$(VENV): requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $(VENV)

# Build cells and views
build: cells

cells: $(VENV)
	$(PY) -m atoll.build --jobs $(JOBS)

# Copy the built abstract over the committed one; signoff's rebuilt check compares the two
views: cells
	cp build/lef/atoll.lef lef/atoll.lef

# Test and sign off
check: test signoff

test: $(VENV)
	@start=$$(date +%s); $(PY) -m pytest -v tests && echo "==== pytest: $$(( $$(date +%s) - start )) s"

signoff:
	@start=$$(date +%s); signoff run $(CONFIG) -j $(JOBS) && echo "==== signoff run: $$(( $$(date +%s) - start )) s"

# Write the mismatch report from the last signoff run
mismatch: $(VENV)
	$(PY) -m atoll.mismatch

clean:
	rm -rf build .pytest_cache
	find . -path ./.venv -prune -o -name __pycache__ -type d -exec rm -rf {} +
