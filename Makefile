CARGO ?= cargo
RAISIZE := target/release/raisize
IREF ?= 10u
BITS ?= 3

.PHONY: all layout test signoff clean

all: layout

layout:
	$(CARGO) build --release --locked
	$(RAISIZE) schmitt --iref $(IREF) --bits $(BITS) --out build/

test: layout
	$(CARGO) test --release --locked
	signoff run signoff/schmitt.toml

signoff: layout
	signoff run signoff/schmitt.toml

clean:
	rm -rf build
