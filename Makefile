VENV := .venv
PYTHON := $(VENV)/bin/python
MOSTRAIN := $(PYTHON) -m mostrain
JOBS ?= $(shell nproc)
HOOKS := mulu0 delvto idmult

.PHONY: all build check test ci-sample ci-signoff signoff pending audit audit-rebuild clean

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
	for hook in $(HOOKS); do \
	    signoff run signoff/ci_hd_hooked.toml -D hook=$$hook && signoff run signoff/ci_hdll_hooked.toml -D hook=$$hook || exit 1; \
	done

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml
	for hook in $(HOOKS); do \
	    signoff run signoff/hd_hooked.toml -D hook=$$hook && signoff run signoff/hdll_hooked.toml -D hook=$$hook || exit 1; \
	done
	$(MOSTRAIN) summary

# the derate audit's inputs, remade after a planted fault for one library and hook
# These two targets name no venv prerequisite, since a fault's copy of the project shares the checkout's venv.
audit-rebuild:
	$(MOSTRAIN) -j $(JOBS) derate --library $(LIBRARY)
	$(MOSTRAIN) -j $(JOBS) calibrate --library $(LIBRARY)
	$(MOSTRAIN) -j $(JOBS) hook --library $(LIBRARY)
	$(MOSTRAIN) -j $(JOBS) characterise --library $(LIBRARY) --cell inv_8 --hook $(HOOK) --corner tt_025

audit:
	$(MOSTRAIN) audit --library $(LIBRARY) --hook $(HOOK)

pending: $(VENV)/installed
	$(MOSTRAIN) pending

check:
	.ci/stage "build the CI sample" $(MAKE) --no-print-directory ci-sample
	.ci/stage "tests" $(MAKE) --no-print-directory test
	.ci/stage "sign-off" $(MAKE) --no-print-directory ci-signoff
	.ci/stage "pending list" $(MAKE) --no-print-directory pending

clean:
	rm -rf build
