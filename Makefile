VENV := .venv
PYTHON := $(VENV)/bin/python
MOSTRAIN := $(PYTHON) -m mostrain
JOBS ?= $(shell nproc)
HOOKS := mulu0 delvto idmult
# --sample in the CI configurations, whose build hooks only the sample's cells
SAMPLE ?=

.PHONY: all build check check-tests check-signoff test ci-sample ci-signoff signoff pending audit audit-rebuild labelled labelled-rebuild clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

build: $(VENV)/installed
	$(MOSTRAIN) -j $(JOBS) run

ci-sample: $(VENV)/installed
	rm -rf build
	$(MOSTRAIN) -j $(JOBS) --sample run

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# the two libraries are signed off side by side, each with its output held until it ends
ci-signoff:
	$(MAKE) --no-print-directory -j 2 --output-sync=target ci-signoff-hd ci-signoff-hdll

ci-signoff-hd ci-signoff-hdll: ci-signoff-%:
	signoff run signoff/ci_$*.toml
	for hook in $(HOOKS); do \
	    signoff run signoff/ci_$*_hooked.toml -D hook=$$hook || exit 1; \
	done

signoff:
	$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-hd signoff-hdll
	$(MOSTRAIN) summary

signoff-hd signoff-hdll: signoff-%:
	signoff run signoff/$*.toml
	for hook in $(HOOKS); do \
	    signoff run signoff/$*_hooked.toml -D hook=$$hook || exit 1; \
	done

# the derate audit's inputs, remade after a planted fault for one library and hook
# These two targets name no venv prerequisite, since a fault's copy of the project shares the checkout's venv.
audit-rebuild:
	$(MOSTRAIN) -j $(JOBS) derate --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) calibrate --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) hook --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) characterise --library $(LIBRARY) --cell inv_8 --hook $(HOOK) --corner tt_025 --no-checks

audit:
	$(MOSTRAIN) $(SAMPLE) audit --library $(LIBRARY) --hook $(HOOK)

# the labelled-arc check's inputs, remade after a planted fault like the audit's and with no venv prerequisite for the same reason
labelled-rebuild:
	$(MOSTRAIN) -j $(JOBS) measure --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) derate --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) calibrate --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) hook --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) characterise --library $(LIBRARY) --cell xnor2_1 --hook $(HOOK) --corner tt_025 --no-checks

labelled:
	$(MOSTRAIN) labelled --library $(LIBRARY) --hook $(HOOK)

pending: $(VENV)/installed
	$(MOSTRAIN) pending

# The tests and the sign-off only read the build, so they run side by side: the tests take one core and the two
# sign-off chains share the cores with them.
check:
	.ci/stage "build the CI sample" $(MAKE) --no-print-directory ci-sample
	$(MAKE) --no-print-directory -j 2 --output-sync=target check-tests check-signoff
	.ci/stage "pending list" $(MAKE) --no-print-directory pending

check-tests:
	.ci/stage "tests" $(MAKE) --no-print-directory test

check-signoff:
	.ci/stage "sign-off" $(MAKE) --no-print-directory ci-signoff

clean:
	rm -rf build
