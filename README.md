# cupel-blocks

Layout primitives for IHP SG13G2 and the square-law detector of a 3.1 to
5.3 GHz energy-detection OOK receiver built from them. Every primitive is a
Python generator that places the kit's SG13_dev PCells with klayout.db and
draws its own wiring, taps, rings and pins. Each has a test cell with an xschem
schematic, taken through DRC, LVS and extraction on its own before a block
uses it.

## Commands

Build every layout and netlist from source and run sign-off:

    make

Run the tests:

    make test

`.ci/run` does both on a clean clone, after installing what they use.

Other targets:

| target | what it does |
|---|---|
| `make klvs` | the kit's KLayout LVS deck on every test cell and on the squarer |
| `make pex` | the squarer extracted by klayout-pex (`build/pex/squarer.spice`), the netlist that sign-off simulates (`make kpex-venv` first) |
| `make pexshift` | `cw` at tt on the schematic, on sign-off's own extraction and on three forms of the kpex netlist (outside CI, about 10 CPU-minutes) |
| `make wiring` | wiring capacitance of GP, GN, GR, OUTP and OUTN in sign-off's own extraction of the squarer (Magic), against the layout plan |
| `make pexcompare` | wiring capacitance of the kpex netlist against sign-off's own extraction, net by net and by net pair (`doc/pex_compare.rst`) |
| `make rulecheck` | ring and row-end dummies of every declared matched group (also run by `make test`) |
| `make rulecheck-CELL` | the same for one cell, on a fresh run of the kit's LVS deck whose verdict it ignores (the command of the `ring_deleted` faults) |
| `make gmid` | regenerate the gm/ID table `cupel/data/gmid.csv` (committed) |
| `make size` | rerun the squarer's sizing, which rewrites its sizes, schematic and report |
| `make fingers` | the squarer's binding benches at the ci corners on its netlist split into one MOS card per finger, as the extractors write it (outside CI, 13 CPU-minutes) |
| `make mc` | the offset bench for 500 fixed-seed samples at tt, and 200 each with the mismatch on the MOS devices or on the passives only; rewrites the committed report `doc/offset_mc.rst` (about 3 CPU-minutes) |
| `make ook` | the OOK bench at tt in its short form and in its long form (two bits at 100 points per carrier period), and the comparison of the two (about 2.5 CPU-minutes) |
| `make compression` | the compression bench at the ci corners in its short form and in 1 dB steps; rewrites the committed page `doc/compression_sweep.rst` and its plot (about 11 CPU-minutes) |

## Tools

The project needs these on PATH, with the ihp-sg13g2 kit under `PDK_ROOT`
(default `/opt/pdk`):

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and the specification rows |
| KLayout 0.30 (Python module `klayout`) | layout generators, the kit's KLayout LVS deck |
| xschem 3.4 | schematics and netlists |
| ngspice 45 | benches |
| Magic, Netgen | used by `signoff` |
| klayout-pex 0.6.12 | the squarer's extraction (`make pex`), in its own Python 3.12 venv |

Python packages are listed in `requirements.txt`. Every package that was
asked for was served.

`make pex` extracts the squarer with klayout-pex 0.6.12 (`kpex`), pinned in
`requirements-kpex.txt`. It needs Python 3.12, while the project runs on the
machine's `python3`, so `make kpex-venv` (`tools/kpex-venv`, which `.ci/run`
calls) makes a venv of its own in `build/kpex-venv` from the first Python 3.12
it finds and installs kpex there with pip. It stops with a message when the
machine has no Python 3.12.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which `.ci/run` prints at the end.

## Layout

| folder | contents |
|---|---|
| `cupel/` | kit access, drawing helpers and the generators |
| `cells/` | test cells, each with a layout script and an xschem schematic, and the squarer with its layout script, schematic, symbol and sizes |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tools/` | the script that makes the klayout-pex venv |
| `tests/` | pytest suite, own cases in `tests/cases/`, outside files in `tests/fixtures/` |
| `doc/` | design notes in reStructuredText |
