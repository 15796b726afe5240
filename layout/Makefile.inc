# Core layout

GDS_DIR := $(ROOT)/build/gds
CORE_GDS := $(GDS_DIR)/ramp_core.gds

.PHONY: gds

gds: $(CORE_GDS)

$(CORE_GDS): $(ROOT)/layout/ramp_core.py $(ROOT)/layout/devices.py $(ROOT)/cells/ramp_core.spice
	$(PYTHON) $(ROOT)/layout/ramp_core.py
