VENV := .venv
PYTHON := $(VENV)/bin/python
MOSTRAIN := $(PYTHON) -m mostrain
JOBS ?= $(shell nproc)

.PHONY: all build check test ci-sample ci-signoff signoff pending clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

build: $(VENV)/installed
	$(MOSTRAIN) -j $(JOBS) run

ci-sample: $(VENV)/installed
	rm -rf build
	$(MOSTRAIN) -j $(JOBS) run

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

ci-signoff:
	signoff run signoff/ci_hd.toml
	signoff run signoff/ci_hdll.toml

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml

pending: $(VENV)/installed
	$(MOSTRAIN) pending

check:
	.ci/stage "build the CI sample" $(MAKE) --no-print-directory ci-sample
	.ci/stage "tests" $(MAKE) --no-print-directory test
	.ci/stage "sign-off" $(MAKE) --no-print-directory ci-signoff
	.ci/stage "pending list" $(MAKE) --no-print-directory pending

clean:
	rm -rf build
