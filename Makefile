CONFIG := signoff/caudal_notch.toml
CORNER ?= typical
NOTCH ?= on
SEED ?=
TEMP ?=
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORNERS := typical slow fast
NOTCHES := on off

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not one of: $(CORNERS))
endif
ifeq ($(filter $(NOTCH),$(NOTCHES)),)
$(error NOTCH=$(NOTCH) is not one of: $(NOTCHES))
endif

# slow at 27 C or above is slow_hot, below it slow_cold
ifeq ($(CORNER),typical)
CORNER_NAME := typical
else ifeq ($(CORNER),fast)
CORNER_NAME := fast_cold
else
CORNER_NAME := $(if $(TEMP),$(shell awk 'BEGIN { print ($(TEMP) >= 27) ? "slow_hot" : "slow_cold" }'),slow_cold)
endif

AT := --at notch=$(if $(filter on,$(NOTCH)),1,0)
ifneq ($(TEMP),)
AT += --at temp=$(TEMP)
endif

.PHONY: sparams noise function op loop switch enable mc model two-tone datasheet touchstone vdd-sweep crossings tune noise-parts layout extract picture test check

sparams noise function op loop switch enable:
	signoff sim $(CONFIG) $@ --corner $(CORNER_NAME) $(AT)

mc:
	signoff sim $(CONFIG) mc --corner typical --samples 200 $(if $(SEED),--seed $(SEED))

# the python model against the transistors at one corner, with its s21 plot in build/model
model:
	mkdir -p build/model
	MODEL_PLOT=$(CURDIR)/build/model/model_s21_$(CORNER_NAME).png signoff sim $(CONFIG) model --corner $(CORNER_NAME) $(if $(TEMP),--at temp=$(TEMP))

# two tones at two powers on the transistors, against the model's iip3, run outside ci
two-tone:
	signoff sim $(CONFIG) two_tone --corner $(CORNER_NAME) --at pin_dbm=-20,-15 -j 2

# from the last sign-off run of both configurations
datasheet:
	$(PYTHON) -m caudal_notch.datasheet build/signoff/caudal_notch --out doc --revision $$(git rev-parse --short HEAD) \
	  --core-run build/signoff/lna_core --layout-log build/layout/magic.log

touchstone:
	$(PYTHON) -m caudal_notch.touchstone build/signoff/caudal_notch --out build/touchstone

# the inductor search over the four corners, run outside ci; it prints the .param line for cells/caudal_notch.spice
tune:
	$(PYTHON) -m caudal_notch.tune

# shares of the output noise at 2 ghz on the extracted core, run outside ci
noise-parts:
	signoff sim $(CONFIG) noise_parts --corner $(CORNER_NAME)

# the shortest benches at the crossings of the specification's ranges, run outside ci
CROSSINGS := ss_cold_bcs,ff_hot_wcs,ff_hot_low,tt_bcs,tt_wcs
crossings:
	-signoff sim signoff/crossings/caudal_notch_crossings.toml op switch --corner $(CROSSINGS) --out build/signoff/crossings/op
	-signoff sim signoff/crossings/caudal_notch_crossings.toml sparams --corner $(CROSSINGS) --at notch=1 --at indq=0 --at biased=0 --out build/signoff/crossings/sparams

# the op bench over the supply range at slow_cold, run outside ci
vdd-sweep:
	signoff sim $(CONFIG) op --corner slow_cold --at vdd=1.0,1.08,1.2,1.32

# the core in magic, its gds mended with the rppd blocking layer
layout:
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds build/layout/lna_core_mended.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/layout/lna_core.gds || { echo "layout: magic wrote no lna_core.gds" >&2; exit 1; }
	grep "^lna_core:" build/layout/magic.log
	$(LAYOUT_PYTHON) layout/extblock.py build/layout/lna_core.gds build/layout/lna_core_mended.gds

# drc, lvs and extraction of the core, then its extracted benches
extract: layout
	signoff run signoff/lna_core.toml

# the core's picture for the documents, from the built gds
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/lna_core_mended.gds doc/lna_core_layout.png

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done
