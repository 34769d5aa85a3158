BENCH ?= conv
CORNER ?= tt
MODE ?= hg
CODE ?=

CONFIG := signoff/siemix.toml
# Every corner and crossing, with the block benches; the rows are those of CONFIG.
ALL_CORNERS := bench/crossings.toml
BLOCKS := siemix_balun siemix_bank siemix_mixer siemix_bias siemix_pwrdn
# the drawn cells, the top cell last because it holds the others
CELLS := $(BLOCKS) siemix_core
BENCHES := conv s11 nf phase wake mixer_op mixer_lo ring bank pd_leak
MODES := hg lp

# CORNERS
# A process name stands for every locked corner of that process.
LOCKED := tt ss_hot ss_cold ff_cold
CROSSINGS := ff_hot_wcs ss_hot_bcs ff_cold_wcs ss_cold_bcs
LEAKAGE := ff_hot_high
corners_tt := tt
corners_ss := ss_hot ss_cold
corners_ff := ff_cold
CORNER_LIST = $(or $(corners_$(CORNER)),$(filter $(CORNER),$(LOCKED) $(CROSSINGS) $(LEAKAGE)))
comma := ,
empty :=
space := $(empty) $(empty)

# Benches that cover both modes in one run, and the high-gain-only noise figure
ifneq ($(filter $(BENCH),mixer_op mixer_lo ring bank pd_leak),)
  NAME := $(BENCH)
else
  NAME := $(BENCH)_$(MODE)
endif

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim post tune layout drc lvs pex pictures crossings window model datasheet test check-args

sim: check-args
	signoff sim $(ALL_CORNERS) $(NAME) --corner $(subst $(space),$(comma),$(CORNER_LIST)) --schematic $(if $(CODE),--at code=$(CODE))

post: check-args pex
	signoff sim $(ALL_CORNERS) $(NAME) --corner $(subst $(space),$(comma),$(CORNER_LIST)) $(if $(CODE),--at code=$(CODE))

# Left out, CORNER stands for every locked corner and crossing, and MODE for both modes.
# A run of part of them rewrites its own rows of doc/tune.md and keeps the others.
tune: pex
	@corners="$(strip $(if $(filter file,$(origin CORNER)),$(LOCKED) $(CROSSINGS),$(CORNER_LIST)))"; \
	if [ -z "$$corners" ]; then echo "unknown corner '$(CORNER)', use tt, ss, ff or one of: $(LOCKED) $(CROSSINGS)"; exit 2; fi; \
	modes="$(if $(filter file,$(origin MODE)),$(MODES),$(MODE))"; \
	echo "tclsh tcl/tune.tcl \"$$corners\" \"$$modes\""; \
	tclsh tcl/tune.tcl "$$corners" "$$modes"

check-args:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)', use one of: $(BENCHES)"; exit 2;; esac
	@if [ -z "$(CORNER_LIST)" ]; then echo "unknown corner '$(CORNER)', use tt, ss, ff or one of: $(LOCKED) $(CROSSINGS) $(LEAKAGE)"; exit 2; fi
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "unknown mode '$(MODE)', use hg or lp"; exit 2;; esac
	@if [ "$(BENCH)" = nf ] && [ "$(MODE)" != hg ]; then echo "the nf bench runs in high gain only"; exit 2; fi
	@if [ -n "$(CODE)" ]; then \
	  case "$(CODE)" in ''|*[!0-9]*) echo "code '$(CODE)' is not a whole number from 0 to 15"; exit 2;; esac; \
	  if [ "$(CODE)" -gt 15 ]; then echo "code $(CODE) is outside 0 to 15"; exit 2; fi; \
	fi

# LAYOUT
layout:
	mkdir -p build/gds build/mag
	cd build/mag && $(MAGIC) ../../layout/build.tcl

drc: layout
	for cell in $(CELLS); do signoff run signoff/$$cell.toml --only drc || exit 1; done

lvs: layout
	for cell in $(CELLS); do signoff run signoff/$$cell.toml --only lvs || exit 1; done

# Magic's netlists carry a device a finger and a folded rsil piece by piece; the reduced
# ones under build/pex are simulated.
pex: layout
	mkdir -p build/pex
	for cell in $(CELLS); do \
	  signoff extract signoff/$$cell.toml $$cell -D netlist= --out build/signoff/extract_$$cell --to build/extracted || exit 1; \
	  tclsh tcl/reduce.tcl build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# Pictures of the drawn cells for the documentation, committed with their generator
pictures: layout
	$(PYTHON_EXE) layout/picture.py doc $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# RECORDS
crossings: pex
	tclsh tcl/crossings.tcl schematic
	tclsh tcl/crossings.tcl extracted
	tclsh tcl/window.tcl

# The LO common-mode window at every corner and crossing, on the extracted core
window: pex
	tclsh tcl/window.tcl

# MODEL
# The model bench at tt, then the model's self-checking testbench in Icarus
MODEL_TESTBENCH = mkdir -p build/model && \
	iverilog -g2012 -o build/model/siemix_tb.vvp model/siemix.sv tests/model/siemix_tb.sv && \
	vvp -n build/model/siemix_tb.vvp

model: pex
	signoff sim $(CONFIG) model --corner tt --out build/model/run
	$(MODEL_TESTBENCH)

# DATASHEET
# From the last sign-off runs (make test), the tune, crossings and LO window records and the
# top cell's picture, with three short runs of its own for the curves and the noise estimate.
# It writes nothing while a run or record is of other circuit, bench or layout files.
datasheet: pex
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	signoff sim $(ALL_CORNERS) cascade_noise --corner tt -j 1 --out build/datasheet/cascade_noise
	signoff sim $(ALL_CORNERS) balun_curve --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/datasheet/balun_curve
	signoff sim $(ALL_CORNERS) gain_curve --corner tt -j 1 --out build/datasheet/gain_curve
	tclsh tcl/datasheet.tcl

# The main configuration runs alone, because more ngspice runs than cores halve the
# machine's throughput. The tcltests and the block configurations follow it side by side,
# and their logs follow its own. The mixer's configuration holds most of their work (60
# mismatch runs), so it takes six jobs and the balun's two; the others finish in a minute.
JOBS_siemix_mixer := 6
JOBS_siemix_balun := 2
test: pex
	@status=0; rm -rf build/test; mkdir -p build/test; pids=""; \
	$(MODEL_TESTBENCH) || status=1; \
	signoff run $(CONFIG) || status=1; \
	tclsh tests/all.tcl > build/test/tcltests.log 2>&1 & pids="$$pids $$!"; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in siemix_mixer) jobs=$(JOBS_siemix_mixer);; siemix_balun) jobs=$(JOBS_siemix_balun);; *) jobs=1;; esac; \
	  signoff run $$config -j $$jobs > build/test/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/test/*.log; do echo; echo "== $$log"; cat $$log; done; \
	exit $$status
