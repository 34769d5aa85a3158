BENCH ?= conv
CORNER ?= tt
MODE ?= hg
CODE ?=

CONFIG := signoff/siemix.toml
BENCHES := conv s11 nf phase wake mixer_op
CORNERS := tt ss_hot ss_cold ff_cold
MODES := hg lp

# mixer_op covers both modes in one run, and the noise figure is a high-gain row
ifeq ($(BENCH),mixer_op)
  NAME := mixer_op
else
  NAME := $(BENCH)_$(MODE)
endif

.PHONY: sim test check-args

sim: check-args
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER) --schematic $(if $(CODE),--at code=$(CODE))

check-args:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)', use one of: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)', use one of: $(CORNERS)"; exit 2;; esac
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "unknown mode '$(MODE)', use hg or lp"; exit 2;; esac
	@if [ "$(BENCH)" = nf ] && [ "$(MODE)" != hg ]; then echo "the nf bench runs in high gain only"; exit 2; fi
	@if [ -n "$(CODE)" ]; then \
	  case "$(CODE)" in ''|*[!0-9]*) echo "code '$(CODE)' is not a whole number from 0 to 15"; exit 2;; esac; \
	  if [ "$(CODE)" -gt 15 ]; then echo "code $(CODE) is outside 0 to 15"; exit 2; fi; \
	fi

test:
	tclsh tests/all.tcl
	signoff run $(CONFIG)
