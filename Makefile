CONFIG := signoff/caudal_notch.toml

# the project's python is a venv made from requirements.txt (make venv). Its bin folder goes first
# on PATH, because signoff's post commands call python3 by name
VENV := $(CURDIR)/.venv
VENV_READY := .venv/installed
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= $(VENV)/bin/python3
# the arguments are checked with the standard library alone, so before the venv exists too
CHECK_PYTHON := $(firstword $(wildcard $(VENV)/bin/python3) python3)
PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORE_GDS := build/layout/lna_core_mended.gds
CORE_SOURCES := $(wildcard layout/*.tcl) layout/extblock.py layout/tracks.py $(wildcard cells/*.spice)
RUN_CODE := measure model model_bench half_circuit noise_parts runs
SIGNOFF_SOURCES := $(CORE_SOURCES) $(wildcard benches/*.sp benches/*.spice signoff/*.toml tests/faults/*) \
  $(RUN_CODE:%=caudal_notch/%.py)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# wall time of each sign-off configuration on 8 cores, from doc/runs.rst
MINUTES_caudal_notch := 21
MINUTES_lna_core := 2

# TEMP often names a folder in the environment, so only a TEMP given to make counts
ifeq ($(origin TEMP),environment)
override TEMP :=
endif

# CORNER, TEMP, NOTCH and SEED are checked against the goals before any target runs
quote = '$(subst ','\'',$(1))'
CHOICE := $(shell $(CHECK_PYTHON) -m caudal_notch.targets corner --corner $(call quote,$(CORNER)) --temp $(call quote,$(TEMP)) \
  --notch $(call quote,$(NOTCH)) --seed $(call quote,$(SEED)) --goals $(call quote,$(MAKECMDGOALS)))
ifeq ($(firstword $(CHOICE)),error:)
$(error $(wordlist 2,$(words $(CHOICE)),$(CHOICE)))
endif
ifneq ($(firstword $(CHOICE)),ok)
$(error could not check the arguments with $(CHECK_PYTHON) -m caudal_notch.targets, which needs Python 3.11 or later)
endif
SIM_CONFIG := $(word 2,$(CHOICE))
SIM_CORNER := $(word 3,$(CHOICE))
SIM_TEMP := $(filter-out -,$(word 4,$(CHOICE)))
SIM_NOTE := $(wordlist 5,$(words $(CHOICE)),$(CHOICE))
SIM_LABEL := $(SIM_CORNER)$(if $(SIM_TEMP),_temp_$(SIM_TEMP))

BENCHES := sparams noise function enable op loop switch
ifneq ($(SIM_NOTE),)
ifneq ($(filter $(BENCHES) mc model two-tone noise-parts,$(MAKECMDGOALS)),)
$(info $(SIM_NOTE))
endif
endif

SIM := $(PYTHON) -m caudal_notch.targets sim --config $(SIM_CONFIG) --corner $(SIM_CORNER) $(if $(SIM_TEMP),--temp $(SIM_TEMP))
NOTCH_ARGUMENTS := $(if $(NOTCH),--notch $(NOTCH)) $(if $(filter command line,$(origin NOTCH)),--notch-given)

.PHONY: help floorplan wire-loads switch-top $(BENCHES) mc model two-tone noise-parts datasheet touchstone vdd-sweep crossings tune layout extract picture test check venv venv-em em spiral-fit em-coils spiral-coils

help:
	@echo "Targets (times on 8 cores, from doc/runs.rst; the first bench run adds 5 s to build the core):"
	@echo "  make sparams|noise|function|enable|op|loop|switch [CORNER=typical|slow|fast] [TEMP=-20..85] [NOTCH=on|off]"
	@echo "      one bench at one corner on the extracted core, every other bench parameter at its default;"
	@echo "      sparams and noise about 1 min, op, loop and switch 1 to 2 min, function 3 to 5 min, enable about 14 min"
	@echo "      (NOTCH only where the deck has a notch state: sparams, noise and function)"
	@echo "  make mc [SEED=N] [CORNER=...] [TEMP=...] [NOTCH=...]   200 mismatch samples, a few minutes"
	@echo "  make layout                                the core in Magic and its rf track table, 7 s"
	@echo "  make extract                               signoff run signoff/lna_core.toml: DRC, LVS, extraction, about $(MINUTES_lna_core) min"
	@echo "  make model [CORNER=...] [TEMP=...]         the model against the transistors at one corner, about 1 min"
	@echo "  make datasheet                             doc/datasheet.md from the sign-off run of both configurations;"
	@echo "                                             runs them first when missing or older than the sources, about $(MINUTES_caudal_notch) + $(MINUTES_lna_core) min"
	@echo "  make touchstone                            build/touchstone/*.s4p from the same sign-off run"
	@echo "  make test                                  pytest on tests/, about 20 s"
	@echo "  make check                                 pytest, the layout, then signoff run on each configuration (CI), about 21 min"
	@echo "  make two-tone, vdd-sweep, crossings, noise-parts, tune, picture   runs outside CI, recorded in doc/runs.rst"
	@echo "  make floorplan                             the spirals around the core: IP area and wire loads, outside CI"
	@echo "  make switch-top                            benches/switch_top.spice, the top cell with the tank and trap coils opened"
	@echo "  make venv                                  .venv with requirements.txt; every target that runs Python makes it first"
	@echo "  make venv-em                               adds the EM tools of requirements-em.txt to .venv, outside CI"
	@echo "  make em                                    Palace runs of the spiral coils, one at a time on 6 cores, outside CI"
	@echo "  make spiral-fit                            cells/spiral_fit.spice from the EM runs in build/em"
	@echo "  make em-coils                              Palace runs of the design's coils not yet run, 7 to 36 min each, outside CI"
	@echo "  make spiral-coils                          cells/spiral_coils.spice, one pi model per design coil, and their table"
	@echo "CORNER slow is slow_cold at -20 C and slow_hot at 85 C, fast is fast_cold at -20 C, typical is 27 C;"
	@echo "any other TEMP runs the same process, supply and passives at that temperature. SEED is a whole number."
	@echo "A target refuses an argument that it does not take."

# benches at one corner and state
$(BENCHES): $(CORE_GDS) | $(VENV_READY)
	$(SIM) $(NOTCH_ARGUMENTS) --out build/sim/$@/$(SIM_LABEL)$(if $(NOTCH),_notch_$(NOTCH)) $@

mc: $(CORE_GDS) | $(VENV_READY)
	$(SIM) $(NOTCH_ARGUMENTS) --samples 200 $(if $(SEED),--seed $(SEED)) \
	  --out build/sim/mc/$(SIM_LABEL)$(if $(NOTCH),_notch_$(NOTCH))_seed_$(or $(SEED),default) mc

# the python model against the transistors at one corner, with its s21 plot in build/model
model: $(CORE_GDS) | $(VENV_READY)
	mkdir -p build/model
	MODEL_PLOT=$(CURDIR)/build/model/model_s21_$(SIM_LABEL).png $(SIM) --out build/sim/model/$(SIM_LABEL) model

# two tones at two powers on the transistors, against the model's iip3, run outside ci
two-tone: $(CORE_GDS) | $(VENV_READY)
	$(SIM) --set pin_dbm=-20,-15 --out build/sim/two_tone/$(SIM_LABEL) two_tone -- -j 2

# shares of the output noise at 2 ghz on the extracted core, run outside ci
noise-parts: $(CORE_GDS) | $(VENV_READY)
	$(SIM) $(NOTCH_ARGUMENTS) --out build/sim/noise_parts/$(SIM_LABEL)$(if $(NOTCH),_notch_$(NOTCH)) noise_parts

# the op bench over the supply range at slow_cold, run outside ci
vdd-sweep: $(CORE_GDS) | $(VENV_READY)
	signoff sim $(CONFIG) op --corner slow_cold --at vdd=1.0,1.08,1.2,1.32 --at rsheet_scale=1 --out build/sim/vdd_sweep

# the shortest benches at the crossings of the specification's ranges, run outside ci
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_hot_wcs,ff_hot_low,ff_hot_low_bcs,tt_bcs,tt_wcs
crossings: $(CORE_GDS) | $(VENV_READY)
	-signoff sim signoff/crossings/caudal_notch_crossings.toml op switch --corner $(CROSSINGS) --at rsheet_scale=1 --out build/signoff/crossings/op
	-signoff sim signoff/crossings/caudal_notch_crossings.toml sparams --corner $(CROSSINGS) --at notch=1 --at indq=0 --at biased=0 --at coarse=0 --at rsheet_scale=1 --at bond=0 --at bondl=1 --out build/signoff/crossings/sparams

# the inductor search over the four corners, run outside ci; it prints the .param line for cells/caudal_notch.spice
tune: $(CORE_GDS) | $(VENV_READY)
	$(PYTHON) -m caudal_notch.tune

# the core in magic with its rf track table, its gds mended with the rppd blocking layer;
# make layout always draws it again
define draw_core
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds $(CORE_GDS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/layout/lna_core.gds || { echo "layout: magic wrote no lna_core.gds" >&2; exit 1; }
	grep "^lna_core:" build/layout/magic.log
	$(LAYOUT_PYTHON) layout/tracks.py build/layout/magic.log build/layout/lna_core.gds >build/layout/tracks.txt \
	  || { cat build/layout/tracks.txt; exit 1; }
	cat build/layout/tracks.txt
	$(LAYOUT_PYTHON) layout/extblock.py build/layout/lna_core.gds $(CORE_GDS)
endef

$(CORE_GDS): $(CORE_SOURCES)
	$(draw_core)

layout:
	$(draw_core)

# one sign-off configuration, with its time, its progress each minute and the revision it ran on
define signoff_run
	@name=$$(basename $(1) .toml); minutes=$(MINUTES_$(basename $(notdir $(1)))); \
	revision=$$(git describe --always --dirty 2>/dev/null || echo "not a git checkout"); \
	rm -f build/signoff/$$name.revision; \
	echo "signoff run $(1): about $$minutes min on 8 cores, revision $$revision"; \
	start=$$(date +%s); reported=0; \
	signoff run $(1) & pid=$$!; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 5; elapsed=$$(( ($$(date +%s) - start) / 60 )); \
	  if [ $$elapsed -gt $$reported ] && kill -0 $$pid 2>/dev/null; then reported=$$elapsed; \
	    echo "  signoff run $(1): $$elapsed of about $$minutes min, $$(find build/signoff/$$name/spec -name run.log 2>/dev/null | wc -l) bench runs started"; fi; \
	done; \
	wait $$pid; status=$$?; \
	if [ $$status -eq 0 ]; then echo "$$revision" > build/signoff/$$name.revision; fi; \
	exit $$status
endef

build/signoff/%.revision: signoff/%.toml $(SIGNOFF_SOURCES) $(CORE_GDS) | $(VENV_READY)
	$(call signoff_run,$<)

# drc, lvs and extraction of the core, then its extracted benches
extract: layout | $(VENV_READY)
	$(call signoff_run,signoff/lna_core.toml)

# from the sign-off run of both configurations, made first where missing or older than the sources
datasheet: build/signoff/caudal_notch.revision build/signoff/lna_core.revision | $(VENV_READY)
	$(PYTHON) -m caudal_notch.datasheet build/signoff/caudal_notch --out doc \
	  --core-run build/signoff/lna_core --layout-log build/layout/magic.log

touchstone: build/signoff/caudal_notch.revision | $(VENV_READY)
	$(PYTHON) -m caudal_notch.touchstone build/signoff/caudal_notch --out build/touchstone

# the core's picture for the documents, from the built gds
picture: $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(CORE_GDS) doc/lna_core_layout.png

# the spirals placed around the core, the IP's area and the wire loads to each spiral
COIL_TABLE := $(firstword $(wildcard cells/spiral_coils.spice) layout/coil_outlines_estimated.txt)
FLOORPLAN := $(LAYOUT_PYTHON) -m caudal_notch.floorplan $(CORE_GDS) $(COIL_TABLE) build/layout/tracks.txt
floorplan: $(CORE_GDS)
	@echo "floorplan: coil outlines from $(COIL_TABLE)"
	$(FLOORPLAN) --out cells/wire_loads.spice

# the switch bench's copy of the top cell, with the coils of the tank and the trap opened
switch-top: | $(VENV_READY)
	$(PYTHON) -m caudal_notch.decks switch-top

test: | $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, one after the other
check: test layout wire-loads $(CONFIGURATIONS:signoff/%.toml=signoff-%)

# the top cell's wire loads must be those of the drawn core and coils
wire-loads: layout
	@mkdir -p build/floorplan
	$(FLOORPLAN) --out build/floorplan/wire_loads.spice >/dev/null
	@cmp -s build/floorplan/wire_loads.spice cells/wire_loads.spice || { diff cells/wire_loads.spice build/floorplan/wire_loads.spice; \
	  echo "wire-loads: cells/wire_loads.spice is not that of the drawn core; make floorplan writes it" >&2; exit 1; }

signoff-%: test layout | $(VENV_READY)
	$(call signoff_run,signoff/$*.toml)

# the venv is made once by the python3 found without it, then updated from requirements.txt.
# The EM tools are large and stay out of CI, so requirements-em.txt has a target of its own
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	$(VENV)/bin/python3 -m pip --version >/dev/null 2>&1 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv-em: .venv/installed-em

.venv/installed-em: requirements-em.txt $(VENV_READY)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements-em.txt
	touch $@

# spiral em runs, outside ci: the kit's inductor2 as w(track)_s(space)_d(diameter)_n(turns), in um
SPIRALS := w16_s2.1_d200_n1 w12_s2.1_d160_n2 w10_s2.1_d100_n3 w6_s2.1_d130_n8

# one coil at a time, since each needs up to 16 GB; coils of four turns or more are meshed at 3 um,
# because at 2 um the 8-turn coil needs over 20 GB
define em_run
	@for spiral in $(1); do \
	  if [ -n "$(2)" ] && [ -s build/em/$$spiral/port-S.csv ]; then echo "$$spiral: run before, kept"; continue; fi; \
	  available=$$(awk '/^MemAvailable/ {print int($$2 / 1048576)}' /proc/meminfo); \
	  if [ $$available -lt 16 ]; then echo "$$spiral: $$available GB available, a run needs 16 GB" >&2; exit 1; fi; \
	  set -- $$(echo $$spiral | sed 's/^w\([^_]*\)_s\([^_]*\)_d\([^_]*\)_n\(.*\)$$/\1 \2 \3 \4/'); \
	  cellsize=2; [ $$4 -ge 4 ] && cellsize=3; \
	  start=$$(date +%s); \
	  $(LAYOUT_PYTHON) em/draw_spiral.py --width $$1 --space $$2 --diameter $$3 --turns $$4 --out build/em/$$spiral/spiral.gds \
	    || exit 1; \
	  $(PYTHON) em/run_spiral.py --cellsize $$cellsize --no-estimator build/em/$$spiral >build/em/$$spiral/run.log 2>&1 \
	    || { tail -5 build/em/$$spiral/run.log; exit 1; }; \
	  tail -1 build/em/$$spiral/run.log; \
	  echo "$$spiral: $$(( $$(date +%s) - start )) s wall"; \
	done
endef

em: .venv/installed-em
	$(call em_run,$(SPIRALS))

# the design's coils, each with every try in the order run; spiral-coils takes the best try of each
COILS := ld lg l1 l2 l3 ls
COIL_TRIES_ld := w6_s2.1_d113_n9
COIL_TRIES_lg := w10_s2.1_d159.4_n4
COIL_TRIES_l1 := w8_s2.1_d128.2_n4
COIL_TRIES_l2 := w11_s2.1_d173.5_n3
COIL_TRIES_l3 := w18_s2.1_d183.1_n2
COIL_TRIES_ls := w16_s2.1_d225.2_n1

# runs only the tries that have no result yet; remove a try's folder to run it again
em-coils: .venv/installed-em
	$(call em_run,$(foreach coil,$(COILS),$(COIL_TRIES_$(coil))),keep)

spiral-fit: | $(VENV_READY)
	$(PYTHON) -m caudal_notch.spiral_fit $(SPIRALS:%=build/em/%) --out cells/spiral_fit.spice

comma := ,
empty :=
space := $(empty) $(empty)
spiral-coils: | $(VENV_READY)
	$(PYTHON) -m caudal_notch.spiral_fit --coils $(foreach coil,$(COILS),$(coil)=$(subst $(space),$(comma),$(COIL_TRIES_$(coil):%=build/em/%))) \
	  --out cells/spiral_coils.spice
