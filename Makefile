CONFIG := signoff/jewel.toml
PDK_ROOT ?= /opt/pdk
FIN ?= 1e9
TOP_RUN := build/signoff/jewel.sim.top/spec/top

.PHONY: top test pytest signoff rtl layout layout-png clean

# main job: the whole circuit at typical, sixteen phases and step errors
top: rtl
	signoff sim $(CONFIG) top --corner tt --at fin=$(FIN)
	@grep -hE '^(phase|step)_[0-9]+_deg|^(phases_ok|step_err_deg|rms_err_deg|inl_deg|duty_dev_pct) ' $(TOP_RUN)/*/post.log

# tests: measurement code, then the whole sign-off
test: rtl pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

rtl: build/rtl/jwl_tm_counter.vvp

# core layout, and its LVS schematic: the cells without the wire estimates that extraction replaces
layout:
	mkdir -p build/layout/schematic
	for file in cells/*.spice; do sed '/cparasitic/d' $$file > build/layout/schematic/$${file#cells/}; done
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/jwl_core.py

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

include rtl/counter.mk

clean:
	rm -rf build
