# Theta-port: the commands of the specification, and the project's own.
#   make sim CORNER=ss VDD=1.62 TEMP=-40   the whole macro's pattern in ngspice, with bounce, on the extracted core,
#                                          as the sign-off runs it (SCHEMATIC=1: the pre-layout core, without its wires)
#   make mc BLOCK=cell SEEDS=30            hold SNM and write trip of the cell under mismatch
#   make layout                            the drawn core: Magic Tcl to GDS, then DRC, LVS and extraction
#   make pex-pattern CORNER=ff             the pattern on the extracted core, as the sign-off runs it
#   make model CORNER=tt                   the error model against a short read of the extracted macro: each
#                                          term beside the macro's step (the `model` bench; it judges nothing)
#   make logic                             the logic's own bench (RTL and netlist against a reference)
#   make flow                              the logic through OpenROAD to GDS: timing, DRC, LVS
#   make datasheet                         the datasheet's plots from doc/data/ (make timing: its pin timing runs)
#   make netlists                          regenerate every generated view in place
#   make test                              pytest, rebuild-and-compare, the layout, and both sign-off runs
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

.PHONY: sim mc gds extract layout pex-pattern model logic flow datasheet timing netlists rebuilt test pytest signoff signoff-core install

# `make sim` simulates what is signed off (the design review, DR13): rf_core from its extraction (`make extract`
# builds it anew, about 11 s), the periphery from its schematics with their estimated wires. SCHEMATIC=1 runs the
# pre-layout view instead (rf_core from cells/rf_core.spice, which carries no wire loads) and says so before and
# after the sign-off's figures.
SCHEMATIC ?=
PATTERN = signoff sim $(CONFIG) pattern --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at tck_ns=$(TCK)
SIM_OUT := $(if $(SCHEMATIC),build/sim-schematic,build/sim)
SIM_NOTE := make sim SCHEMATIC=1: the pre-layout view. rf_core runs from cells/rf_core.spice WITHOUT its wires \
  (no extracted capacitance), so access and windows come out faster than signed off. The signed-off figures are \
  those of make sim without SCHEMATIC.
ifeq ($(SCHEMATIC),)
sim: extract
	$(PATTERN) --out $(SIM_OUT)
else
sim:
	@echo "$(SIM_NOTE)"
	$(PATTERN) --schematic --out $(SIM_OUT)
	@echo "$(SIM_NOTE)"
endif

# Hold SNM and write trip under mismatch, by default where the specification's rows hold them: every corner,
# -40 and 85 C, 1.62 V. CORNER, VDD and TEMP given on the command line (comma lists allowed) narrow it.
MC_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),tt,ss,ff,sf,fs)
MC_VDD := $(if $(filter command line,$(origin VDD)),$(VDD),1.62)
MC_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP),-40,85)
mc:
	@[ "$(BLOCK)" = cell ] || { echo "make mc: BLOCK=$(BLOCK) has no mismatch bench; only BLOCK=cell" >&2; exit 2; }
	$(PYTHON) scripts/mc.py $(CONFIG) $(MC_CORNER) $(MC_VDD) $(MC_TEMP) $(SEEDS) --jobs 2

# The drawn core: layout/rf_core.tcl in batch Magic writes build/layout/rf_core.gds.
gds:
	@mkdir -p build/layout; rm -f build/layout/rf_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rf_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/rf_core.gds || { echo "make gds: no build/layout/rf_core.gds" >&2; exit 1; }

# The netlist that the macro's sign-off simulates for rf_core (signoff/theta_port.toml, its `extracted`): the
# sign-off's own extraction (`signoff extract`, Magic, matched against cells/rf_core.spice), with couplings
# under 0.1 fF moved to ground at both ends (scripts/pex_reduce.py; doc/notes.md, Run times).
extract: gds
	signoff extract signoff/rf_core.toml rf_core
	$(PYTHON) scripts/pex_reduce.py build/extracted/rf_core.spice build/layout/rf_core.pex.spice --keep-ff 0.1

# The drawn core's drc, lvs and pex (signoff/rf_core.toml, group drawn), and the netlist above.
layout: extract
	signoff run signoff/rf_core.toml --only drawn | tee build/layout/signoff.log; \
	  last=$$(tail -n 1 build/layout/signoff.log); \
	  case "$$last" in "SIGNOFF PARTIAL"*|"SIGNOFF PASS"*) ;; *) echo "make layout: $$last" >&2; exit 1;; esac; \
	  ! grep -q '^FAIL' build/layout/signoff.log

# The pattern on the extracted core, as the sign-off runs it, at the corner's own supply and temperature unless
# given; prints the sign-off's figures.
pex-pattern: extract
	$(PATTERN) --out build/pex-pattern

# The error model (model/, the `model` bench) at the corner's own supply and temperature: its terms beside the steps
# of the macro's own short read, then every other figure it prints (model/show.py).
model: extract
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	$(PYTHON) -m model.show build/model/spec/model/$(CORNER)/command.log

# The logic's own bench: rtl/rf_logic.sv and its synthesised netlist against a reference of the interface, in
# Icarus with the kit's cell models and delays from the kit's Liberty (rtl/tb/run.sh; the logic bench).
logic:
	rtl/tb/run.sh build/logic

# The logic's OpenROAD flow to GDS, with its timing at the slow and fast corners, DRC, LVS and the comparison of
# its netlist with cells/rf_logic.spice (flow/run.sh; the logic_flow bench). About a minute on 2 cores.
flow:
	NUM_CORES=2 flow/run.sh build/flow

# The datasheet's plots (doc/*.png, doc/datasheet.md) from the small tables in doc/data/, each of whose first line
# names the run that made it; each script's --from rebuilds its table from a run folder (see its header).
datasheet:
	$(PYTHON) scripts/plot_access.py
	$(PYTHON) scripts/plot_butterfly.py
	$(PYTHON) scripts/plot_write_trip.py
	$(PYTHON) scripts/plot_rbl_hold.py

# The datasheet's pin timing (setup and hold at CLK, RD's access and retain): scripts/timing.py bisects the
# timing_write and timing_read benches through `signoff sim` at ss and ff, TIMING_JOBS macro transients at a time
# (each about 3 GB; about 200 runs of 1.5 to 2.5 minutes). Only when asked: never part of `make test`.
TIMING_JOBS ?= 3
TIMING_CORNERS ?= ss,ff
timing: extract
	$(PYTHON) scripts/timing.py --corners $(TIMING_CORNERS) --jobs $(TIMING_JOBS) --out build/timing \
	  $(foreach k,ra0_rise ra0_fall ra2_rise ra2_fall re_rise re_fall,--bracket $(k):ff=-1.28,0.64)

# Newton's first guess for the pattern's operating point (scripts/gen_guess.py): the pattern's bench at its operating
# point at tt 27 C on the pre-layout core, from the committed start files and logic (about 40 s, 3 GB).
GUESS = rm -rf build/pattern_guess && \
  signoff sim $(CONFIG) pattern_guess --corner tt --at temp=27 --schematic --out build/pattern_guess && \
  $(PYTHON) scripts/gen_guess.py $$(ls build/pattern_guess/spec/pattern_guess/*/pattern_guess.raw) \
  $(REBUILT)/benches/pattern_guess.inc

# Generated views, written where they are committed.
netlists:
	$(MAKE) rebuilt REBUILT=.

# Generated views, written under $(REBUILT) for the sign-off run's [[rebuilt]] comparison.
rebuilt:
	@mkdir -p $(REBUILT)/cells $(REBUILT)/benches
	cells/netlist.sh $(REBUILT)/cells $(SCHEMATICS)
	$(PYTHON) scripts/gen_core.py $(REBUILT)/cells/rf_core.spice
	$(PYTHON) scripts/gen_stim.py $(REBUILT)/benches/pattern_stim.spice
	$(PYTHON) scripts/gen_ic.py $(REBUILT)/benches
	rtl/build.sh $(REBUILT)/cells
	$(GUESS)

install:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	mkdir -p build; signoff run -j $(JOBS) $(CONFIG) | tee build/signoff.log; \
	  last=$$(tail -n 1 build/signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make signoff: $$last" >&2; exit 1;; esac

# The core's own sign-off: drc, lvs, pex and its read row (core_rwl_rd) at tt, ss and ff.
signoff-core: extract
	signoff run -j $(JOBS) signoff/rf_core.toml | tee build/signoff_core.log; \
	  last=$$(tail -n 1 build/signoff_core.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make signoff-core: $$last" >&2; exit 1;; esac

test: install pytest rebuilt signoff-core signoff
