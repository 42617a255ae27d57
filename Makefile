CARGO ?= cargo
RAISIZE := target/release/raisize
IREF ?= 10u
BITS ?= 3

.PHONY: all tool layout edges tables test signoff signoff-edges clean study-charge study-op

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

test: layout edges tables
	$(CARGO) test --release --locked
	signoff run signoff/schmitt.toml
	$(MAKE) signoff-edges

signoff: layout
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

# Each run folder gets the kit's start-up file, the corner and a copy of the netlist it simulated.
# ngspice -b exits 0 after most deck errors, so the log is checked as well.
study-charge: layout
	signoff extract signoff/schmitt.toml mocd3
	@set -e; for corner in $(STUDY_CORNERS); do \
	  set -- $$(echo $$corner | tr / ' '); \
	  dir=build/study/divider_charge/$$1; \
	  rm -rf $$dir; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $$dir/.spiceinit; \
	  cp build/extracted/mocd3.spice $$dir/; \
	  printf '.lib %s %s\n.param vdd = %s\n.temp %s\n' \
	    $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1 $$3 $$2 > $$dir/corner.spice; \
	  (cd $$dir && ngspice -b $(CURDIR)/benches/study/divider_charge.sp > ngspice.log 2>&1) \
	    || { echo "$$1: ngspice failed, see $$dir/ngspice.log"; exit 1; }; \
	  if grep -qiE 'error|failed' $$dir/ngspice.log \
	    || [ $$(grep -cE '^q_\w+ = -?[0-9]' $$dir/ngspice.log) -ne 12 ]; then \
	    echo "$$1: figures missing, see $$dir/ngspice.log"; exit 1; fi; \
	  grep -E '^q_' $$dir/ngspice.log | sed "s/^/$$1 /"; \
	done

study-op: layout tables
	signoff extract signoff/schmitt.toml mocd3
	benches/study/operating_point
