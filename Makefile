# Theta-port: the commands of the specification, and the project's own.
#   make sim CORNER=ss VDD=1.62 TEMP=-40   the whole macro's pattern in ngspice, with bounce
#   make mc BLOCK=cell SEEDS=30            hold SNM and write trip of the cell under mismatch
#   make layout / pex-pattern / model      not built yet: they say so and fail
#   make netlists                          regenerate every generated view in place
#   make test                              pytest, rebuild-and-compare, and the whole sign-off run
SHELL := /bin/bash
CONFIG := signoff/theta_port.toml
CORNER ?= tt
# The corner's own supply and temperature unless given (the locked corners: tt 1.8 V 27 C, ss 1.62 V -40 C,
# ff 1.98 V 85 C, sf 1.62 V -40 C, fs 1.98 V 85 C).
VDD_tt := 1.8
VDD_ss := 1.62
VDD_ff := 1.98
VDD_sf := 1.62
VDD_fs := 1.98
TEMP_tt := 27
TEMP_ss := -40
TEMP_ff := 85
TEMP_sf := -40
TEMP_fs := 85
VDD ?= $(VDD_$(CORNER))
TEMP ?= $(TEMP_$(CORNER))
TCK ?= 10
BLOCK ?= cell
SEEDS ?= 30
PYTHON ?= python3
# Cores for `signoff run`: all of them, but no more than memory allows (one macro transient holds about
# 3 GB: `pattern` at tt, 2026-12-25).
JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemAvailable/ {print int($$2 / 3500000)}' /proc/meminfo); \
          [ "$$m" -lt 1 ] && m=1; [ "$$m" -lt "$$n" ] && n=$$m; echo $$n)
SCHEMATICS := $(wildcard cells/rf_*.sch)
REBUILT := build/rebuilt

.PHONY: sim mc layout pex-pattern model netlists rebuilt test pytest signoff install

sim:
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at tck_ns=$(TCK)

# Hold SNM and write trip under mismatch, by default where the specification's rows hold them: every corner,
# -40 and 85 C, 1.62 V. CORNER, VDD and TEMP given on the command line (comma lists allowed) narrow it.
MC_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),tt,ss,ff,sf,fs)
MC_VDD := $(if $(filter command line,$(origin VDD)),$(VDD),1.62)
MC_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP),-40,85)
mc:
	@[ "$(BLOCK)" = cell ] || { echo "make mc: BLOCK=$(BLOCK) has no mismatch bench; only BLOCK=cell" >&2; exit 2; }
	$(PYTHON) scripts/mc.py $(CONFIG) $(MC_CORNER) $(MC_VDD) $(MC_TEMP) $(SEEDS) --jobs 2

layout:
	@echo "make layout: the drawn core (rf_core in Magic Tcl, DRC, LVS, extraction) is not built yet; see signoff/pending" >&2; exit 1

pex-pattern:
	@echo "make pex-pattern: needs the extracted core, which is not built yet; see signoff/pending" >&2; exit 1

model:
	@echo "make model: the error model is not built yet; see signoff/pending" >&2; exit 1

# Generated views, written where they are committed.
netlists:
	$(MAKE) rebuilt REBUILT=.

# Generated views, written under $(REBUILT) for the sign-off run's [[rebuilt]] comparison.
rebuilt:
	@mkdir -p $(REBUILT)/cells $(REBUILT)/benches
	cells/netlist.sh $(REBUILT)/cells $(SCHEMATICS)
	$(PYTHON) scripts/gen_core.py $(REBUILT)/cells/rf_core.spice
	$(PYTHON) scripts/gen_stim.py $(REBUILT)/benches/pattern_stim.spice
	rtl/build.sh $(REBUILT)/cells

install:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build; signoff run -j $(JOBS) $(CONFIG) | tee build/signoff.log; \
	  last=$$(tail -n 1 build/signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make signoff: $$last" >&2; exit 1;; esac

test: install pytest rebuilt signoff
