CORNERS := tt slow fast
MODES := cal fallback
CORNER ?= tt
MODE ?= cal
CONFIG := signoff/jarim.toml
BUILD := build
OSDI := $(BUILD)/ring.osdi
COSIM := $(BUILD)/jarim_cosim.so
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all loop model budget layout crossings test cosim osdi check-corner check-mode signoff clean

all: osdi cosim

# ARGUMENT CHECKS
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

check-mode:
	@case " $(MODES) " in *" $(MODE) "*) ;; \
	  *) echo "error: unknown mode '$(MODE)'; use one of: $(MODES)" >&2; exit 2;; esac

# BUILT FROM SOURCE
osdi: $(OSDI)
$(OSDI): model/ring.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

cosim: $(COSIM)
# vlnggen names its library after a source ending in .v; with .sv sources it
# writes ".so" in its working folder.
$(COSIM): tb/jarim_cosim.sv $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wno-fatal --top-module jarim_cosim \
	  $(abspath tb/jarim_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# ENTRY POINTS
loop: check-corner check-mode
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) $(if $(filter fallback,$(MODE)),fallback,loop) --corner $(CORNER)

model: check-corner
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) model --corner $(CORNER)

# The budget runs inside the model bench, which measures the blocks it needs at that corner.
budget: check-corner
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) model --corner $(CORNER)

layout:
	@echo "error: the ring core layout is not drawn yet (signoff/pending: layout)" >&2; exit 2

# Crossed corners, outside sign-off
crossings:
	python3 benches/crossings.py

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD) spec
