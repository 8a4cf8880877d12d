CONFIG := signoff/jewel.toml
CORE_CONFIG := signoff/jewel_core.toml
PDK_ROOT ?= /opt/pdk
FIN ?= 1e9
TOP_RUN := build/signoff/jewel.sim.top/spec/top
TMODE_RUN := build/signoff/jewel.sim.tmode/spec/tmode

.PHONY: top test pytest signoff signoff-macro signoff-core rtl layout extracted layout-png tmode-constants tmode-top flow datasheet model-records model-sweep model-btrim clean

# main job: the whole circuit once at typical, sixteen phases and step errors
# signoff sim exits 1 on a missed row as on a failed run, so the run is judged by its record
top: rtl
	signoff sim $(CONFIG) top --corner tt --samples 0 --at fin=$(FIN) --at duty=0.5 || true
	@python3 tools/top_result.py $(TOP_RUN)

# ring constants of the tmode bench, from its own run at typical; a missed row is no
# failure here, because the run still uses the constants being replaced
tmode-constants: rtl
	signoff sim $(CONFIG) tmode --corner tt --at running=0 || true
	python3 tools/tmode_constants.py $(TMODE_RUN) benches/tmode_constants.inc

# test mode on the whole macro against the reduced bench, once per corner (make -j4
# tmode-top, the whole-macro runs take the longest); a missed row is no failure
# here, the record tells
TMODE_CORNERS := tt ss_cold ss_hot ff_cold
TMODE_RUNS := $(foreach corner,$(TMODE_CORNERS),build/tmode_top/reduced/$(corner) build/tmode_top/whole/$(corner))

tmode-top: $(TMODE_RUNS)
	python3 tools/tmode_top_record.py build/tmode_top doc/tmode_top.rst

build/tmode_top/reduced/%: rtl
	signoff sim $(CONFIG) tmode --corner $* --at running=0 -j 1 --out $@ || true

build/tmode_top/whole/%: rtl
	signoff sim -D tmode_deck=benches/tmode_top.sp $(CONFIG) tmode --corner $* --at running=0 -j 1 --out $@ || true

# tests: measurement code, then the whole sign-off
test: rtl pytest signoff

pytest:
	python3 -m pytest -q tests

# the macro and the drawn core in parallel (make -j2)
signoff: signoff-macro signoff-core

signoff-macro: rtl
	signoff run $(CONFIG)

signoff-core: extracted
	signoff run $(CORE_CONFIG)

rtl: build/rtl/jwl_tm_counter.vvp

# core layout, and its LVS schematic: the cells without the wire estimates that extraction replaces
layout:
	mkdir -p build/layout/schematic
	for file in cells/*.spice; do sed '/cparasitic/d' $$file > build/layout/schematic/$${file#cells/}; done
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/jwl_core.py

# the core as both configurations simulate it: Magic's extraction (signoff extract, with
# the project's own netlist set aside) and its parallel fingers merged into one device each
extracted: layout
	signoff extract -D own_extraction= $(CORE_CONFIG) jwl_core
	python3 tools/merge_fingers.py build/extracted/jwl_core.spice build/layout/jwl_core_merged.spice

# datasheet tables and curves from the last signoff run of each configuration; matplotlib
# comes from a venv of its own, because nothing else needs it
DATASHEET_RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet:
	python3 -m venv build/plotvenv
	build/plotvenv/bin/python -m pip install --quiet --disable-pip-version-check matplotlib numpy
	build/plotvenv/bin/python tools/datasheet.py --macro build/signoff/jewel \
	    --core build/signoff/jewel_core --run "$(DATASHEET_RUN)" --out doc

# layout picture for the datasheet
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

# the counter through the kit's OpenROAD flow, with its slack and violation figures
flow:
	sh flow/run.sh
	python3 flow/figures.py

# long records on the model, not in CI: the step error from 0.8 to 1.2 GHz in 10 MHz steps
# at typical, and every BTRIM code at every corner. Each point runs the model's block
# benches without the top run and the noise; signoff sim exits 1 on the rows that these
# runs leave unmeasured, so each record is judged by its table.
SWEEP_FREQUENCIES := $(shell python3 -c "print(','.join(str(800 + 10 * k) + 'e6' for k in range(41)))")

model-records: model-sweep model-btrim

model-sweep:
	signoff sim $(CONFIG) model -j 2 --out build/records/sweep --corner tt --at fin=$(SWEEP_FREQUENCIES) --at top=0 --at noise=0 || true
	python3 model/records.py build/records/sweep | tee build/records/sweep.txt

model-btrim:
	signoff sim $(CONFIG) model -j 2 --out build/records/btrim --corner tt,ss_cold,ss_hot,ff_cold --at btrim=0,1,2,3,4,5,6,7 --at top=0 --at noise=0 || true
	python3 model/records.py build/records/btrim | tee build/records/btrim.txt

include rtl/counter.mk

clean:
	rm -rf build
