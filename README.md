# raisize

raisize turns a specification into sized and laid-out SKY130 cells at 1.2 V, drawn from
`nfet_01v8_lvt` and `pfet_01v8_lvt`. Its first block is the digitally programmable current Schmitt
trigger of "A Digitally Programmable Current Schmitt-Trigger" (W. Prodanov and M. C. Schneider).
One typed description of each cell feeds three writers: SPICE for the schematic, GDS for the layout
and LEF for the abstract. Every device, tap and wire is drawn by raisize; no kit cell or PCell is
used.

## Set-up

    make          # builds raisize and writes every view under build/
    make test     # device tables, the sign-off, the GBW probe and epsilon studies, then the cargo tests

These two commands are the whole set-up. They need:

- Rust with cargo (the crates come from crates.io; `Cargo.lock` is kept),
- the SKY130 process kit under `$PDK_ROOT` (sky130A),
- ngspice, Magic, netgen and KLayout on the path,
- `signoff`, the sign-off command that judges the built views: DRC, LVS, extraction, the LEF
  abstract, the specification's rows on the extracted netlists at every corner, and the planted
  faults.

`.ci/run` installs what is missing, runs `make test` the same way, then `make misses`, and prints
`signoff/pending` and `tests/misses`.

## Sign-off

`signoff run signoff/schmitt.toml` ends with a verdict line. Only a last line of `SIGNOFF PASS`
means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`; CI accepts it, and the release does not. `SIGNOFF FAIL` fails CI.

`signoff/pending` holds one row for each item that is not met or not built yet, as a key and a
reason:

    schmitt:spec:trip_error     the slow-ramp trip bench needs the whole block
    unbuilt:cell:a1             A1 is not laid out yet

Keys of the form `NAME:CHECK:ITEM` are sign-off items; signoff still runs and prints them, but
their failure does not fail the run. Each unmet row is named on its own line, so that a met row
that breaks fails the run. Keys starting with `unbuilt:` name cells,
checks, studies, faults and views that do not exist yet. A row is removed once nothing fails under
it. The list is empty only when the whole specification is built and met.

## Known misses

`tests/misses` lists the test cases that fail and stay in, each with what it shows and why it
stays. Each case is a cargo test marked `#[ignore = "known miss, listed in tests/misses"]` that
fails with a message beginning `known miss:`. `make misses` runs them all and
`tests/check_misses` judges the run: it fails when a listed case passes (it then comes off the
list and into the gate), fails some other way, or did not run, and when an ignored case is not
listed.

## Commands

| command | what it does |
|---|---|
| `raisize schmitt --iref 10u --bits 3 --out build/` | writes the cells of the Schmitt trigger under `build/schmitt/` as `.spice`, `.gds` and `.lef`, for IREF of 1 uA to 100 uA and 1 to 6 bits; `--unit-length` sets the length of the dividers' unit device (0.35 um to 4 um, W/L 2 at 10 uA, 1.1 um by default) |
| `raisize amp --role a1 --gbw 16MHz --cl 600f --pm 60` | sizes A1, the offset-stabilised composite (`--main-area` sets its main pair, 5 um2 to 100 um2), or A3 with `--role a3`, by gm/ID from the tables and writes `build/amp/amp_a1.spice` with its predicted figures in `amp_a1.predicted` (`doc/amp.rst`) |
| `raisize predict --study epsilon --divider LABEL=NETLIST ...` | runs the A1 loop alone under a sine with each extracted divider and prints the opening error beside equation (10), with SVG plots, under `build/study/epsilon/` (`doc/epsilon.rst`) |
| `raisize tables --lib lvt --vdd 1.2` | sweeps `nfet_01v8_lvt` and `pfet_01v8_lvt` at every corner of `signoff/schmitt.limits.toml` and writes gm/ID tables and threshold spreads under `build/tables/CORNER/`, checking one lookup a corner and device against an operating point |

`raisize schmitt` replaces `OUT/schmitt/` whole with the views that it has just written, so no
view of an earlier run is left beside them. It refuses to start, and changes nothing, when that
folder holds anything other than `.spice`, `.gds` and `.lef` files.

`make study-divider-unit` runs the unit-size study of the dividers (`doc/mocd.rst`), and `make
study-epsilon` the epsilon study on the dividers of 8 um2 and 2.42 um2 units (`doc/epsilon.rst`);
`make test` runs the epsilon study, and `tests/epsilon_study.rs` judges it.
`make amp` sizes A1 and A3 (`A1_GBW=...` sets A1's GBW), and `make study-gbw` probes A1 in its loop through M3
and judges the probe with `tests/gbw_probe.rs` (`make test` runs the probe, and the cargo tests
judge it). `make study-a1-offset` runs A1's offset bench on 200 seeds at tt, outside CI, and
`make study-aux-signal` the trips under a 1 MHz sine with the composite's aux settled on the
mean of X_F against the aux at rest (`doc/amp.rst`). `make tables` runs the tables command, and `make study-op` the operating-point study of
`doc/operating_point.rst` on top of it. `make edges` writes the cells at the edges of the
accepted range (1 and 6 bits at 10 uA, 3 bits at 1 uA and 100 uA) under `build/edges/`, and
`make signoff-edges` signs each off with `signoff/edges/schmitt.toml`; `make test` runs both.

The Schmitt trigger's cells so far:

| cell | contents |
|---|---|
| `mocd3` | the alpha and beta MOSFET-only current dividers, two 3-bit NMOS ladders in one mirrored row of unit devices inside a p-tap guard ring (`doc/mocd.rst`) |

## Layout of the repository

| path | contents |
|---|---|
| `src/` | the description (`circuit.rs`), SKY130 layers and rules (`pdk/`), generators (`layout/`), writers (`write/`) and blocks (`blocks/`) |
| `benches/` | ngspice testbenches that signoff runs on the extracted netlists |
| `signoff/` | the sign-off configurations (`schmitt.toml`, and `edges/schmitt.toml` for the edge cells), the rows of the whole block, the copied limits and the pending list |
| `doc/` | the design review table and reports |
| `tests/` | cargo tests, their inputs (`tests/cases/`), the planted faults (`tests/faults/`) and the known misses (`tests/misses`) |
