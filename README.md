# thruvo

thruvo builds and checks SG13G2 shuttle test structures for CML/CMOS converters,
from Python, so that the optical-link team can measure its converters on silicon
before they go into a SerDes. Layouts are KLayout Ruby macros on the kit's SG13_dev
PCells, schematics are hand-written CDL, and benches are plain ngspice decks.
The design is described in `doc/`, starting with `doc/reference_flow.rst`.

## Set-up

The machine provides KLayout, ngspice, Magic, Netgen, the ihp-sg13g2 kit under
`$PDK_ROOT` and Python 3.11 or newer with the `klayout` module. `tools/install`
(run by `make`) makes a Python 3.12 virtual environment with klayout-pex 0.3.15
in `~/.cache/thruvo/kpex-0.3.15`, or in `$THRUVO_KPEX_VENV` when that is set,
and installs matplotlib for the eye plots when it is missing.

`tools/install` also installs the package with its `thruvo` command, editable from
this checkout, so that `thruvo` runs the code of the checkout that last ran `make`
and writes under that checkout's `build/`.

- A second run finds the install pointing here and changes nothing.
- The install keeps its metadata in `thruvo.egg-info/` in the checkout, which git
  ignores. Removing it breaks the command until the next `make`.
- CI deletes its clone after the run, so with `CI=true` a working install of another
  checkout is kept rather than pointed at the clone.
- `bin/thruvo` stays for sign-off's copies of the project (see Sign-off).

| command | what it does |
|---|---|
| `make` | installs what is missing, builds every cell's GDS and LEF, extracts, characterises, writes Liberty and Verilog, and runs sign-off: the main job |
| `make views` | LEF, Liberty and Verilog from a clean `build/`, in the order extract, characterise, write |
| `make update-views` | the same, then copies the built views over the committed ones in `lef/`, `lib/` and `cells/` |
| `make test` | the same, then the abutment DRC, the kit's LVS deck, kpex and the unit tests; this is CI's test command |

## Sign-off

The project needs the `signoff` command on PATH. It judges what the project builds
against the locked limits: `signoff/central.toml` signs off the central cells against
`signoff/central.limits.toml`, and `signoff/core.toml` the rest of the core against
`signoff/core.limits.toml`. `make signoff` runs central, then core only after central
passes or is open. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed stands on the pending list, `signoff/pending`,
which CI prints at the end of every run.

The planted faults in the configurations rebuild a cell in sign-off's copy of
the project with `thruvo build CELL`. `bin/thruvo` is that command, and the
Makefile puts `bin/` on PATH, so run sign-off as `make signoff`, or put `bin/` on
PATH first when you call `signoff run` yourself. Without it the installed `thruvo`
would build in the checkout it was installed from, not in sign-off's copy.

## Commands

| command | what it runs |
|---|---|
| `thruvo build CELL` | the cell's macro `cells/CELL/CELL.rb` in KLayout, writing `build/gds/CELL.gds` |
| `thruvo lef CELL` | the LEF abstract of the GDS, written to `build/lef/CELL.lef` |
| `thruvo sim CELL --corner tt,ss` | the cell's benches at each corner on the netlist of `signoff extract`; `--netlist schematic` (or `--schematic`) uses the CDL and `--netlist pex` the kpex RC netlist, `--against KITCELL` adds a kit cell, `--plot` draws the eye of each rate bench as a PNG in its run folder |
| `thruvo lvs CELL` | the kit's KLayout LVS deck on the GDS against the CDL, in `build/lvs/CELL/`; a design-time check, since sign-off's lvs is the project's |
| `thruvo pex CELL --mode RC` | kpex 0.3.15 with its Magic engine (modes RC, CC and C), in `build/pex/CELL/`; `--engine magic` runs Magic's own extraction instead |
| `thruvo drc CELL ...` | the kit's DRC deck on every cell abutted to every cell, plain and mirrored |
| `thruvo characterise CELL --corner tt,ss` | NLDM tables, pin capacitance and leakage on the extracted netlist, in `build/characterise/CELL/`; `--against KITCELL` characterises the kit cell on the same benches, `--schematic` the CDL of a cell not extracted yet |
| `thruvo liberty` | one library a configuration and corner from its characterised cells: `build/lib/thruvo_typ_1p20V_25C.lib` and `thruvo_slow_1p08V_125C.lib` for central, `thruvo_core_typ_1p20V_25C.lib` and `thruvo_core_slow_1p08V_125C.lib` for core |
| `thruvo verilog CELL` | the cell's Verilog model with its specify block from its configuration's typical Liberty, in `build/verilog/` |
| `thruvo datasheet --doc OUT` | the library datasheet, a part for the cells of each of `signoff/central.toml` and `signoff/core.toml`, from their last sign-off runs in `build/signoff/central/` and `build/signoff/core/` and the Liberty in `lib/`, without running sign-off again; `make datasheet` writes `build/datasheet.rst` and copies it over `doc/datasheet.rst` |
| `python3 -m thruvo.sidewall` | the Metal1 sidewall study of `doc/extraction.rst`: two Metal1 lines extracted by `signoff extract`, kpex's Magic and kpex's 2.5D engine against a hand calculation |
| `python3 -m thruvo.study CELL [--step \| --window]` | the grid study: every point between grid points against the tables, or the tables with a smaller time step, or with a longer window after each edge |

`core` in place of cell names means every cell drawn so far. Every command writes
under `build/` only and stops with a plain message on a missing tool, file, cell or corner.
Inside a checkout, `python3 -m thruvo` and `bin/thruvo` run that checkout's code
whatever `thruvo` is installed.
