CORNERS := tt slow fast
MODES := cal fallback
CORNER ?= tt
MODE ?= cal
CONFIG := signoff/jarim.toml
BUILD := build
OSDI := $(BUILD)/model/ring.osdi
COSIM := $(BUILD)/cosim/jarim_cosim.so

.PHONY: all loop model budget layout test cosim osdi check-corner check-mode signoff clean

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
$(COSIM): tb/jarim_cosim.sv $(wildcard rtl/*.sv)
	sh model/build_cosim.sh $@

# ENTRY POINTS
loop: check-corner check-mode
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) $(if $(filter fallback,$(MODE)),fallback,loop) --corner $(CORNER)

model: check-corner
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) model --corner $(CORNER)

budget:
	@echo "error: the noise budget is not built yet (signoff/pending: jarim:spec:jitter)" >&2; exit 2

layout:
	@echo "error: the ring core layout is not drawn yet (signoff/pending: layout)" >&2; exit 2

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD) spec
