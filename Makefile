# practicecell: `make` sets up, rebuilds every reference cell, grades every
# lab's reference and prints the summary; `make test` runs the whole check.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
BIN    := $(VENV)/bin
LABS   := $(notdir $(patsubst %/lab.toml,%,$(wildcard labs/*/lab.toml)))
JOBS   ?= $(shell nproc)
SUDO   := $(shell [ "$$(id -u)" = 0 ] || echo sudo)

.PHONY: all setup cells grade compare block test clean

all: cells grade compare
	@$(BIN)/practicecell table build/reports/*.json

setup: $(VENV)/.installed

# bubblewrap is the grader's sandbox; the EDA tools and the kit are the machine's.
$(VENV)/.installed: pyproject.toml
	@command -v bwrap >/dev/null || { $(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq bubblewrap; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
	  { echo "practicecell needs Python 3.11 (set PYTHON=...)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

cells: setup
	$(BIN)/practicecell build
	$(BIN)/practicecell views

grade: setup
	@mkdir -p build/reports
	@for lab in $(LABS); do \
	  $(BIN)/practicecell grade $$lab --reference --json build/reports/$$lab.json || exit 1; done

compare: setup
	@for lab in $(LABS); do $(BIN)/practicecell compare $$lab > /dev/null || exit 1; done
	$(BIN)/python -m practicecell.xor

# The routed block and its sign-off (DRC, LVS, STA, ring simulations); make test runs it too.
block: setup
	$(BIN)/python -m practicecell.block all --cores $(JOBS)

test: setup
	$(BIN)/pytest -n $(JOBS) --dist loadfile --durations=15

clean:
	rm -rf build
