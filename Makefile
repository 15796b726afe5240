# prowl-ringadc build

ROOT := $(CURDIR)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables trim test signoff check clean

all: cosim gds

include rtl/Makefile.inc
include layout/Makefile.inc

# Regenerate the committed sizing tables
tables:
	$(PYTHON) tools/sizing_tables.py

# Sweep the dead-zone trim at every corner and rewrite cal/dz_trim.sp
trim: all
	$(PYTHON) tools/trim_sweep.py

test: all
	$(PYTHON) -m pytest -q tests

# Run every configuration whole; SIGNOFF OPEN (all misses pending) exits 0
signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build spec
