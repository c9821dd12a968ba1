# dovik build, library copy and tests

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
VIEWS := cdl mag lef verilog

# Keep pip's cache inside the clone, so an empty HOME works.
export PIP_CACHE_DIR := $(CURDIR)/$(VENV)/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export OMP_NUM_THREADS := 1

.PHONY: all .venv views lib test clean

all: lib

.venv: $(INSTALLED)

$(INSTALLED): pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -c constraints.txt -e .
	touch $@

views: $(INSTALLED)
	$(PYTHON) -m dovik.build

lib: views
	for view in $(VIEWS); do \
	    rm -rf lib/$$view && mkdir -p lib/$$view && cp build/$$view/* lib/$$view/ || exit 1; \
	done

# The views come first, so that the tests that read build/ see every cell.
test: views
	$(PYTHON) -m pytest
	signoff run signoff/dovik.toml

clean:
	rm -rf build $(VENV) *.egg-info .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
