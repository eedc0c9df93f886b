VENV := .venv
PYTHON := $(VENV)/bin/python
MOSTRAIN := $(PYTHON) -m mostrain
JOBS ?= $(shell nproc)
HOOKS := mulu0 delvto idmult
# --sample in the CI configurations, whose build hooks only the sample's cells
SAMPLE ?=

.PHONY: all build paths liberty-sample check check-tests check-signoff test ci-sample ci-signoff signoff pending audit audit-rebuild labelled labelled-rebuild disable disable-rebuild constraints constraints-rebuild clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

build: $(VENV)/installed
	$(MOSTRAIN) -j $(JOBS) run

# the path step alone on the main job's build
paths: $(VENV)/installed
	$(MOSTRAIN) -j $(JOBS) paths

# the committed Liberty sample, copied from the main job's build
liberty-sample:
	mkdir -p samples
	cp build/lib/hd/nominal/mostrain_hd_nominal__tt_025.lib samples/

ci-sample: $(VENV)/installed
	rm -rf build
	$(MOSTRAIN) -j $(JOBS) --sample run

test: $(VENV)/installed
	$(PYTHON) -m pytest -q --durations=10 tests

CI_CONFIGS := ci_hd_tt_025 ci_hdll $(addprefix ci_hdll_hooked-,$(HOOKS))
FULL_CONFIGS := hd hdll $(addprefix hd_hooked-,$(HOOKS)) $(addprefix hdll_hooked-,$(HOOKS))

# Configurations are signed off two at a time, each with its output held until it ends, and every one runs before a
# failure stops the target. A name CONFIG-HOOK runs signoff/CONFIG.toml with that hook.
ci-signoff:
	$(MAKE) --no-print-directory -k -j 2 --output-sync=target $(addprefix signoff-run-,$(CI_CONFIGS))

signoff:
	$(MAKE) --no-print-directory -k -j 2 --output-sync=target $(addprefix signoff-run-,$(FULL_CONFIGS))
	$(MOSTRAIN) summary

signoff-run-%:
	signoff run signoff/$(word 1,$(subst -, ,$*)).toml $(if $(word 2,$(subst -, ,$*)),-D hook=$(word 2,$(subst -, ,$*)))

# the derate audit's inputs, remade after a planted fault for one library and hook
# These two targets name no venv prerequisite, since a fault's copy of the project shares the checkout's venv.
audit-rebuild:
	$(MOSTRAIN) -j $(JOBS) derate --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) calibrate --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) hook --library $(LIBRARY) --cell inv_8
	$(MOSTRAIN) -j $(JOBS) characterise --library $(LIBRARY) --cell inv_8 --hook $(HOOK) --corner tt_025 --no-checks --entries audit

audit:
	$(MOSTRAIN) $(SAMPLE) audit --library $(LIBRARY) --hook $(HOOK)

# the labelled-arc check's inputs, remade after a planted fault like the audit's and with no venv prerequisite for the same reason
labelled-rebuild:
	$(MOSTRAIN) -j $(JOBS) measure --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) derate --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) calibrate --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) hook --library $(LIBRARY) --cell xnor2_1
	$(MOSTRAIN) -j $(JOBS) characterise --library $(LIBRARY) --cell xnor2_1 --hook $(HOOK) --corner tt_025 --no-checks --entries labelled

labelled:
	$(MOSTRAIN) labelled --library $(LIBRARY) --hook $(HOOK)

# the disable check's input, rewritten after a planted fault, and the check at the corner that the faults read
disable-rebuild:
	$(MOSTRAIN) $(SAMPLE) liberty --library $(LIBRARY) --hook $(HOOK) --corner tt_025

disable:
	$(MOSTRAIN) $(SAMPLE) disable --library $(LIBRARY) --hook $(HOOK) --corner tt_025

# the constraint check's input, rewritten after a planted fault, and the check at the corner that the faults read
constraints-rebuild:
	$(MOSTRAIN) $(SAMPLE) liberty --library $(LIBRARY) --hook $(HOOK) --corner tt_025

constraints:
	$(MOSTRAIN) $(SAMPLE) constraints --library $(LIBRARY) --hook $(HOOK) --corner tt_025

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
