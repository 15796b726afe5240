# prowl-ringadc build

ROOT := $(CURDIR)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables clock trim model test signoff check clean

all: cosim gds

include rtl/Makefile.inc
include layout/Makefile.inc

# Regenerate the committed sizing tables
tables:
	$(PYTHON) tools/sizing_tables.py

# Regenerate the committed event clock of dc16
clock:
	$(PYTHON) tools/bench_clock.py

# Search the dead-zone trim at every corner and rewrite cal/dz_trim.sp
# Each corner runs alone because every run rewrites its own block of the record.
TRIM_CORNERS := tt ss_hot ss_cold ff_hot fs_cold

trim: all
	@status=0; for corner in $(TRIM_CORNERS); do \
	    echo "signoff sim trim --corner $$corner"; \
	    signoff sim signoff/ringadc.toml trim --corner $$corner --samples 0 --out build/trim/$$corner || status=1; \
	done; exit $$status

# Run the model on the parameters of a model bench run, at tt unless CORNER is given
# RUN is the --out folder of "signoff sim signoff/ringadc.toml model --corner tt", such as build/model_tt.
CORNER ?= tt

model:
	@test -n "$(RUN)" || { echo "usage: make model RUN=FOLDER [CORNER=tt], FOLDER from a model run"; exit 1; }
	$(PYTHON) -m ringadc.model $(RUN)/spec/model/$(CORNER)/parameters.json

test: all
	$(PYTHON) -m pytest -v tests

# Run every configuration whole; SIGNOFF OPEN (all misses pending) exits 0
signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build spec
