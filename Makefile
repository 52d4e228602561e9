# ----------------------------------------------------------------------------
# Makefile -- netlists, tests and sign-off of the delay line
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CONFIG     := signoff/delay_line.toml
LEAVES     := current_reference current_dac delay_cell input_receiver edge_restorer
NETLISTS   := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists array drawn tcltest signoff test run review crossings temperature_long slope_codes clean

all: netlists

# leaf netlists
# xschem exits with 1 and no netlist when HOME has no .xschem folder, so the
# folder is made first; 'set undo_type memory' keeps parallel runs apart.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

netlists: $(NETLISTS) array drawn

# generated schematic and array
# Every committed output must equal its generator's, so a size is changed in
# scripts/device_sizes.tcl and the outputs are written again from it.
drawn:
	@mkdir -p $(BUILD)/generated
	tclsh scripts/draw_current_dac.tcl $(BUILD)/generated/current_dac.sch
	@cmp -s $(BUILD)/generated/current_dac.sch xschem/current_dac.sch || \
	  { echo "error: xschem/current_dac.sch differs from scripts/draw_current_dac.tcl"; exit 1; }

array:
	@mkdir -p $(BUILD)/generated
	tclsh scripts/generate_cell_array.tcl $(BUILD)/generated
	@for name in cell_array stage_legs; do \
	  cmp -s $(BUILD)/generated/$$name.spice spice/$$name.spice || \
	    { echo "error: spice/$$name.spice differs from scripts/generate_cell_array.tcl"; exit 1; }; \
	done

# measurement code
tcltest:
	tclsh tests/all.tcl

# sign-off of every configuration
# bash's time prints the wall time and the CPU time of all the run's
# children, which does not depend on what else shares the machine.
signoff: netlists
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  TIMEFORMAT="== signoff run $$config took %R s wall, %U s user and %S s system CPU"; \
	  time signoff run $$config || status=1; \
	done; exit $$status

test: netlists tcltest signoff

# one whole-line run at tt, code 3
# signoff sim prints the figures on one line, so the tables of the post
# are printed from its log.
run: netlists
	signoff sim $(CONFIG) line_code3 --corner tt
	@cat $(BUILD)/signoff/delay_line.sim.line_code3/spec/line_code3/tt/post.log

# own review benches, once at tt
# dac_headroom runs where its row is judged, at the slow corner, and
# code_boundary at slow and fast. The mismatch bench runs with mismatch off
# at 80, 100 and 125 MHz, and supply_noise once without its sine.
review: netlists
	for bench in review_trigger_step review_trip_threshold review_kickback reference_slopes step_control cell_probe; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	signoff sim $(CONFIG) dac_headroom --corner slow --at temp=-20,105
	signoff sim $(CONFIG) code_boundary --corner slow
	signoff sim $(CONFIG) code_boundary --corner fast
	for period in 12.5n 10n 8n; do \
	  signoff sim $(CONFIG) mismatch --corner tt --samples 0 --at period=$$period || exit 1; \
	done
	signoff sim $(CONFIG) supply_noise --corner tt --at ripple=0

# five-point temperature sweep, once
# The sign-off sweep takes -20, 27 and 105 C; this one adds 0 and 60 C at
# each corner of the temperature row.
temperature_long: netlists
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) temperature_sweep_long --corner $$corner || exit 1; \
	done

# slope codes, once
# Code-3 drift for every slope code at every corner, and code 0 at fast at
# both temperature ends, from the corners of review/slope_codes.toml.
SLOPE_CORNERS := $(foreach corner,tt slow fast,$(foreach code,0 1 2 3,$(corner)_code$(code)))
SLOPE_FAST    := $(foreach code,0 1 2 3,fast_code$(code))
comma := ,
slope_codes: netlists
	signoff sim review/slope_codes.toml temperature_sweep --corner $(subst $() ,$(comma),$(SLOPE_CORNERS))
	signoff sim review/slope_codes.toml lowest_code --corner $(subst $() ,$(comma),$(SLOPE_FAST))

# crossings of the ranges, once
# The shortest bench of each block at the crossings of review/crossings.toml.
CROSSINGS := slow_hot fast_cold fast_hot_low slow_bcs fast_wcs
crossings: netlists
	for corner in $(CROSSINGS); do \
	  for bench in reference_startup reference_headroom reference_loop dac_headroom cell_probe; do \
	    signoff sim review/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done
	for corner in sf fs; do \
	  signoff sim review/crossings.toml cell_probe --corner $$corner || exit 1; \
	  signoff sim review/crossings.toml full_code --corner $$corner || exit 1; \
	done

clean:
	rm -rf $(BUILD) spec
