CONFIG := signoff/caudal_notch.toml
CORNER ?= typical
NOTCH ?= on
SEED ?=
TEMP ?=
PYTHON ?= python3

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

.PHONY: sparams noise function op mc vdd-sweep test check

sparams noise function op:
	signoff sim $(CONFIG) $@ --corner $(CORNER_NAME) $(AT)

mc:
	signoff sim $(CONFIG) mc --corner typical --samples 200 $(if $(SEED),--seed $(SEED))

# the op bench over the supply range at slow_cold, run outside ci
vdd-sweep:
	signoff sim $(CONFIG) op --corner slow_cold --at vdd=1.0,1.08,1.2,1.32

test:
	$(PYTHON) -m pytest -q tests

check: test
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done
