# abrail: the two entry points a new user needs are `make all` and `make test` (see README.md).
PYTHON ?= python3
# klayout-pex needs Python 3.12; it lives in a venv of its own
# (pyenv's shim for python3.12 exists but refuses to run unless 3.12 is selected: take the interpreter itself)
PYTHON312 ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
KPEX_VENV := .venv-kpex
VENV := .venv
PY := $(VENV)/bin/python
BUILD ?= build
STAMP := $(VENV)/.installed

.PHONY: all install cells views test release clean

# the main job: the test suite first (its evidence, build/test/evidence.json, is what the not-met list on
# reports/first-release.md is computed from), then every cell built, signed off, characterised, benched and
# reported; fails when either fails
all: install
	$(PY) -m pytest -q -ra; tests=$$?; \
	$(PY) -m abrail.cli all --build $(BUILD) --report reports/cells.md --made-by "make all"; job=$$?; \
	test $$tests = 0 && test $$job = 0

$(STAMP): requirements.txt requirements-kpex.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==23.2.1
	$(PY) -m pip install --quiet -r requirements.txt
	# abrail itself from src/ by a .pth file (what an editable install does), so nothing is built or fetched
	echo "$(CURDIR)/src" > "$$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/abrail.pth"
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet -r requirements-kpex.txt
	touch $(STAMP)

install: $(STAMP)

# the main job alone (no test suite first: the release page's not-met list then reads the last test run's
# evidence in build/test, if any, and says so when there is none)
cells: install
	$(PY) -m abrail.cli all --build $(BUILD) --report reports/cells.md --made-by "make cells"

# regenerate the committed views (lef/, lib/) after a cell changes; CI checks they are current
views: install
	$(PY) -m abrail.cli views

test: install
	$(PY) -m pytest -q -ra

# a release is cut only when every row of the not-met list is met (the not-met list of the last test run is empty)
release: test
	$(PY) -m abrail.report.not_met --release

clean:
	rm -rf $(BUILD)
