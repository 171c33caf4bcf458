# Moutra

Moutra is a nanowatt temperature sensor for a passive sensor tag on sky130A, the
level shifter that hands its bitstream from the 1.0 V domain to 1.8 V logic, and
`moutra`, the Python library of layout primitives that draws both. Transistors
and capacitors come from Magic's device generators (Tcl written by Python), and
placement and wiring are done with klayout.db. Schematics are drawn in xschem.

## Building and testing

`make` runs the sizing code and builds every netlist and layout from its device
table into `build/`. Besides the sample cells of the device table it draws two
fixed-seed parameter sets of each primitive (`moutra/sweep.py`), whose netlists
are written by the primitive's own `schematic()` function. The sensor's cells
(`ptat_bias`, `tco_ring`, `dco_ring` and `phase_detector`) are drawn as
schematics only, and none has a layout yet. Nothing under
`build/` is committed, except that the device table and the sizing notes are
also kept as `design/device_table.csv` and `doc/sizing.rst`, so a change of size
shows up in review. The schematics under `xschem/` are written from the table
by `python3 -m moutra.schematics`, because their sizes and stack counts follow
the sizing, and are kept and compared in the same way. `make ci` fails when they differ from a fresh build, and
`make update-generated` refreshes them.

The sizing code reads its device parameters from `tests/fixtures/device_params.csv`,
which `python3 -m moutra.sizing.extract tests/fixtures/device_params.csv` takes
from the kit's models (140 s on four pinned cores for the fifteen geometries
with their body-effect sweeps, 2026-12-23). Run it again after changing the list of geometries in
`moutra/sizing/extract.py`; `make` never runs it.

`make ci` is the test command. It builds, runs the unit tests and the layout
checks, signs off the configurations under `signoff/`, and prints the open items
of `signoff/pending`. `.ci/run` installs what CI needs and calls `make ci`.

| target | what it does |
|---|---|
| `make` | device table (`python3 -m moutra.sizing build/sizing`), netlists (xschem) and layouts (Magic, klayout.db) of every cell |
| `make check-generated` | compares `design/device_table.csv`, `doc/sizing.rst` and the four schematics under `xschem/` with the freshly built copies |
| `make update-generated` | copies the freshly built table, sizing notes and schematics over the committed copies |
| `make test` | pytest |
| `make check-layout` | the layout check of each primitive (dummies, centroid, unit counts, guard rings) on every layout built |
| `make signoff-primitives` | `signoff run signoff/primitives.toml` |
| `make signoff-sensor` | `signoff run signoff/temp_sensor.toml`: DRC, LVS and extraction of the drawn sensor cells, and the rows of the bias, the rings and the phase detector on their schematic netlists until they are laid out |
| `make characterise` | the size sweep: twenty fixed-seed parameter sets of each primitive, drawn, checked and run through signoff's DRC and LVS, tabulated in `doc/primitive_sweep.rst`; not part of CI |
| `make bias-plot` | I_t/I_s of the bias schematic over temperature at the five corners, written to `doc/bias_ratio.png` and `doc/bias_ratio.csv`; not part of CI |
| `make pending` | prints the open items |
| `make ci` | all of the above |

## Tools

The project needs these tools on PATH: Magic, Netgen, KLayout, xschem, ngspice
and `signoff`, with the sky130A kit under `$PDK_ROOT`. `signoff` is the sign-off
command of the machine; the project configures it and never re-implements its
checks. A design is signed off only when the last line of `signoff run` reads
`SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is not a sign-off.

The Python packages are numpy, sympy, klayout and matplotlib (for the plots),
with pytest for the tests.
Every package that the specification names is served by PyPI, so nothing was
replaced.

## Layout

| folder | contents |
|---|---|
| `moutra/` | the Python package: devices, geometry, primitives, schematics, checks, sizing, and the loop arithmetic (`moutra.loop`) |
| `design/` | the committed copy of the generated device table |
| `xschem/` | schematics and the xschemrc |
| `benches/` | ngspice testbenches; `benches/probes` holds decks and scripts that try a circuit idea, where ideal elements may stand |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest; `tests/cases` for inputs we write, `tests/fixtures` for files taken from elsewhere, `tests/faults` for planted faults |
