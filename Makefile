CARGO ?= cargo
RAISIZE := target/release/raisize
IREF ?= 10u
BITS ?= 3

.PHONY: all tool layout edges tables amp test misses signoff signoff-edges clean study-charge study-op study-gbw \
	study-gbw-runs study-divider-unit study-epsilon study-a1-offset study-aux-signal

all: layout

tool:
	$(CARGO) build --release --locked

layout: tool
	$(RAISIZE) schmitt --iref $(IREF) --bits $(BITS) --out build/

# The edges of the accepted range, each as NAME:BITS:IREF, signed off by signoff/edges/schmitt.toml.
EDGES := b1:1:10u b6:6:10u imin:3:1u imax:3:100u

edges: tool
	@set -e; for edge in $(EDGES); do \
	  set -- $$(echo $$edge | tr : ' '); \
	  $(RAISIZE) schmitt --bits $$2 --iref $$3 --out build/edges/$$1 >/dev/null; \
	done

# The command checks one lookup per corner and device against an operating point of its own.
tables: tool
	$(RAISIZE) tables --lib lvt --vdd 1.2

# A1's GBW and A3's load are the values that doc/amp.rst gives the reasons for. A1's load is
# A2's input as the plan gives it, until A2 is measured.
A1_GBW ?= 16MHz
amp: tool
	$(RAISIZE) amp --role a1 --gbw $(A1_GBW) --cl 600f --pm 60
	$(RAISIZE) amp --role a3 --gbw 1MHz --cl 1p --pm 60

# The cargo tests come last, because some compare the predictions with the sign-off's benches,
# the GBW probe and the epsilon study.
test: layout edges tables amp
	signoff run signoff/schmitt.toml
	$(MAKE) signoff-edges
	$(MAKE) study-gbw-runs
	$(MAKE) study-epsilon
	$(CARGO) test --release --locked

# The known misses of tests/misses: every listed case must still fail with its own message.
# Cargo's exit is left to the check, because the listed cases fail by design.
misses:
	@mkdir -p build
	-$(CARGO) test --release --locked --no-fail-fast -- --ignored > build/misses.txt 2>&1
	tests/check_misses build/misses.txt tests/misses

signoff: layout amp
	signoff run signoff/schmitt.toml

# Every edge is run, and the target fails if any of them failed.
signoff-edges: edges
	@status=0; for edge in $(EDGES); do \
	  set -- $$(echo $$edge | tr : ' '); \
	  signoff run signoff/edges/schmitt.toml -D edge=$$1 -D cell=mocd$$2 || status=1; \
	done; exit $$status

clean:
	rm -rf build

# STUDIES
PDK_ROOT ?= /opt/pdk
STUDY_CORNERS := tt/27/1.2 ss/125/1.08 ff/-40/1.32 sf/-40/1.08 fs/-40/1.08

# Each run folder gets a start-up file for one thread, the corner and a copy of the netlist it
# simulated. benches/study/figures reads each log for errors and counts its figures.
SPICEINIT := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n
study-charge: layout
	signoff extract signoff/schmitt.toml mocd3
	@set -e; for corner in $(STUDY_CORNERS); do \
	  set -- $$(echo $$corner | tr / ' '); \
	  dir=build/study/divider_charge/$$1; \
	  rm -rf $$dir; mkdir -p $$dir; \
	  printf '$(SPICEINIT)' > $$dir/.spiceinit; \
	  cp build/extracted/mocd3.spice $$dir/; \
	  printf '.lib %s %s\n.param vdd = %s\n.temp %s\n' \
	    $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1 $$3 $$2 > $$dir/corner.spice; \
	  (cd $$dir && ngspice -b $(CURDIR)/benches/study/divider_charge.sp > ngspice.log 2>&1) \
	    || { echo "$$1: ngspice failed, see $$dir/ngspice.log"; exit 1; }; \
	  benches/study/figures $$dir/ngspice.log $$1 12; \
	done

study-op: layout tables
	signoff extract signoff/schmitt.toml mocd3
	benches/study/operating_point

# A1's predicted GBW against a loop-gain probe in its loop through M3 and C_X, on the design
# and on copies with the Miller capacitor doubled and halved. tests/gbw_probe.rs judges the
# runs: the design must land within 30% of the prediction, and both copies outside it.
# Each run takes its corner from the header that `raisize tables` wrote for it.
GBW_CORNERS := tt ss_hot fs_cold
study-gbw-runs: amp
	@set -e; for name in $(GBW_CORNERS); do \
	  gbw=$$(awk -v c=$$name '$$1 == c ".gbw_mhz" { print $$3 * 1e6 }' build/amp/amp_a1.predicted); \
	  [ -n "$$gbw" ] || { echo "$$name: no prediction in build/amp/amp_a1.predicted"; exit 1; }; \
	  for copy in design doubled halved; do \
	    dir=build/study/gbw_probe/$$name/$$copy; \
	    rm -rf $$dir; mkdir -p $$dir; \
	    printf '$(SPICEINIT)' > $$dir/.spiceinit; \
	    cp benches/study/op_parts.sp $$dir/; \
	    case $$copy in design) scale=1;; doubled) scale=2;; halved) scale=0.5;; esac; \
	    awk -v s=$$scale '/^XCC / { for (i = 1; i <= NF; i++) if ($$i ~ /^l=/) $$i = "l=" substr($$i, 3) * s } { print }' \
	      build/amp/amp_a1.spice > $$dir/amp_a1.spice; \
	    printf '.csparam gbw_predicted = %s\n' $$gbw > $$dir/prediction.spice; \
	    cp build/tables/$$name/corner.spice $$dir/; \
	    (cd $$dir && ngspice -b $(CURDIR)/benches/study/gbw_probe.sp > ngspice.log 2>&1) \
	      || { echo "$$name $$copy: ngspice failed, see $$dir/ngspice.log"; exit 1; }; \
	    benches/study/figures $$dir/ngspice.log $$name/$$copy 7 > $$dir/figures.txt; \
	    cat $$dir/figures.txt; \
	  done; \
	done

study-gbw: study-gbw-runs
	$(CARGO) test --release --locked --test gbw_probe -- --include-ignored

# The composite A1's offset on 200 seeds of another draw than the 40 of the sign-off, outside CI.
study-a1-offset: amp
	signoff sim signoff/schmitt.toml a1_offset --corner tt --samples 200 --seed 2 -j 4 --out build/study/a1_offset

# A1's aux held at its operating point under a 1 MHz sine at sf_cold and fs_cold, at rest and at
# the shift that nulls the mean of X_F (doc/amp.rst). It needs the divider of study-epsilon.
study-aux-signal: amp
	benches/study/aux_signal

# The divider's unit device over seven lengths at W/L = 2: C at sum, the division error under
# mismatch and the cell's area (doc/mocd.rst).
study-divider-unit: tool
	benches/study/divider_unit

# The A1 loop alone under a sine, with the divider of the old and of the chosen unit, each as
# LABEL:LENGTH (doc/epsilon.rst).
EPSILON_UNITS := 8um2:2.0 2_42um2:1.1
study-epsilon: amp
	@set -e; for unit in $(EPSILON_UNITS); do \
	  set -- $$(echo $$unit | tr : ' '); \
	  $(RAISIZE) schmitt --unit-length $$2u --out build/study/epsilon/units/$$1 > /dev/null; \
	  signoff extract signoff/study/epsilon.toml -D unit=$$1 mocd3 --to build/study/epsilon/units/$$1; \
	done
	$(RAISIZE) predict --study epsilon \
	  $(foreach unit,$(EPSILON_UNITS),--divider $(word 1,$(subst :, ,$(unit)))=build/study/epsilon/units/$(word 1,$(subst :, ,$(unit)))/mocd3.spice)
