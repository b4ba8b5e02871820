# Drawn OTA: GDS, the kit's DRC, a picture and our own rule scripts

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := build/gds/ota.gds
DRC_DIR := build/drc

.PHONY: layout drc layout-png layout-rules layout-wiring

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): scripts/ota_layout.py cells/ota.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r scripts/ota_layout.py

# one thread; run_drc.py exits non-zero on any violation
drc: $(LAYOUT_GDS)
	rm -rf $(DRC_DIR)
	mkdir -p $(DRC_DIR)
	$(PYTHON) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$(abspath $(LAYOUT_GDS)) \
		--run_dir=$(abspath $(DRC_DIR)) --mp=1 --density_thr=1 --no_density > $(DRC_DIR)/drc.log 2>&1 \
		|| { grep "Violated" $(DRC_DIR)/drc.log; echo "DRC failed, report in $(DRC_DIR)"; exit 1; }
	@grep "Passed" $(DRC_DIR)/drc.log

layout-png: $(LAYOUT_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r scripts/ota_layout_png.py

layout-rules: $(LAYOUT_GDS)
	$(PYTHON) scripts/check_lub.py $(LAYOUT_GDS)
	$(PYTHON) scripts/check_wide_metal.py $(LAYOUT_GDS)

# wiring on the nets that set the loop, from the netlist of signoff run signoff/ota.toml
layout-wiring:
	$(PYTHON) scripts/net_wiring.py build/signoff/ota/netlists/ota.spice fp fn outp outn dp dn tail cms
