# OVTL

OVTL is a 3.3 V standard-cell library for the IHP SG13G2 process, built only
from the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`. It holds the
static cells that OpenROAD needs and a family of charge-recycling threshold
logic (CRTL) cells, so that 3.3 V control and
counter logic can use wide, fast gates without a 1.2 V domain. Every cell is
generated from Python source and the rule table `tech/rules.toml`.

## Cells

| cell | function | sites | area |
|---|---|---|---|
| `ovtl_invx1` | Y = !A | 3 | 7.26 um2 |
| `ovtl_invx4` | Y = !A, four times the drive | 8 | 19.35 um2 |
| `ovtl_bufx2` | X = A, two inverter stages | 8 | 19.35 um2 |
| `ovtl_tiehi` | HI = 1 | 3 | 7.26 um2 |
| `ovtl_tielo` | LO = 0 | 3 | 7.26 um2 |
| `ovtl_tap` | wide ntap1 to VDD and ptap1 to VSS | 4 | 9.68 um2 |
| `ovtl_fill1` | fill of one site | 1 | 2.42 um2 |
| `ovtl_fill2` | fill of two sites | 2 | 4.84 um2 |
| `ovtl_crtl_maj3` | Q = (A + B + C >= 2) at the rising edge of E, QB = !Q | 135 | 326.6 um2 |
| `ovtl_crtl_cg4` | Q = (A0 + B0 + 2 (A1 + B1) + 4 (A2 + B2) + 8 (A3 + B3) >= 16) at the rising edge of E, the carry out of a 4-bit sum, QB = !Q | 360 | 870.9 um2 |

The row is 5.04 um high on the 0.48 um site `ovtl_hv_site`, with every cell
tied to both supplies under its rails. `doc/row_template.rst` gives its
numbers and the kit rules that bound them, `doc/crtl.rst` describes the
CRTL cells, and `doc/function_benches.rst` the benches that judge the
function, the hold and the shortest E pulses of the CRTL cells. Each cell
has a datasheet page, listed in
[`doc/datasheets/index.rst`](doc/datasheets/index.rst). The cells
still to come are listed in `signoff/pending`.

## Building

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | makes a virtual environment in `.venv`, builds the layout, CDL and LEF of every cell into `build/`, extracts every cell with `signoff extract`, builds and extracts the two static carry-generate cells of the CG4 comparison into `build/static/` and `build/extracted/`, characterises them at tt and ss, writes the Verilog models, copies the committed views (`cdl/`, `lef/`, `lib/`, `verilog/`) in place, and writes the datasheet pages of `doc/datasheets/` from them |
| `make check` | builds what `make` builds into `build/`, runs the pytest tests, then `signoff run signoff/static_cg.toml` and `signoff run signoff/ovtl_hv.toml` |

The build needs Python 3.11 or newer, ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff` on the `PATH`. The tests
also run OpenROAD (`openroad`) for pin access and OpenSTA (`sta`) for a
CRTL register path. The Python
packages are pinned in `requirements.txt`. The plan also names scipy, which
nothing imports, because the logical-effort fit is a plain least-squares
line.

The Liberty files `lib/ovtl_hv_tt.lib` and `lib/ovtl_hv_ss.lib` are written
by `python -m ovtl.char` from the extracted netlists, with the CRTL cells as
flip-flops clocked on E whose setup, hold and pulse widths lie at the failure
contour, and the Verilog models take their `specify` delays and checks from
the tt file. `doc/characterisation.rst`
describes the tables, the figures and the logical-effort calibration of
INVX1, and `doc/compare_kit.rst` compares INVX1 and INVX4 with the kit's
1.2 V inverters. `doc/studies.rst` compares CG4 with a static carry-generate
of equal input capacitance, whose two cells are built by `make` and signed
off by `signoff run signoff/static_cg.toml`, which `make check` runs too.

`.ci/run` installs the system packages and Python packages that the build
uses, builds the library stage by stage, runs `make check`, and prints the
time of each stage and the open items in `signoff/pending`.

The table gives the stage times of one run of `.ci/run` on a clean clone of
commit dbdd084 with an empty HOME, pinned to two cores of an eight-core
machine (`taskset -c 0,1 .ci/run`), beside those of commit 06fd344, run the
same way, and of commit b8ff41a, the last before the CRTL Liberty. No other
simulation ran during the runs of commits 06fd344 and dbdd084. The Python
packages were downloaded afresh in every run.

| stage | commit b8ff41a | commit 06fd344 | commit dbdd084 |
|---|---|---|---|
| system packages | 0 s | 1 s | 0 s |
| Python packages | 24 s | 34 s | 29 s |
| layout, CDL and LEF | 1 s | 2 s | 1 s |
| extraction, static carry-generate included | 8 s | 7 s | 6 s |
| characterisation at every corner | 103 s | 660 s | 1211 s |
| Verilog from the tt Liberty | 1 s | 1 s | 1 s |
| tests | 18 s | 48 s | 33 s |
| `signoff run` of the static carry-generate | 17 s | 25 s | 14 s |
| `signoff run` | 1349 s | 4125 s | 4608 s |
| whole run | 1521 s | 4903 s | 5903 s |

Commit dbdd084 adds to the CRTL cells of commit 06fd344 the data samplers,
the hold tables over two transitions, the match of E's capacitance with a
driver and the hold, short-pulse and driven hold benches. Inside its
`signoff run` the checks took these times, several of them at once:
abutment 370 s, logic 916 s, arcs 3440 s, spec 4406 s and the faults 202 s
after them.

The whole run is longer than the 60 minutes that the project allows on two
cores and the 40 minutes of the datasheet issue. Most of it is `signoff`'s
own simulation of the CRTL cells. The arcs check alone, run as
`signoff run signoff/ovtl_hv.toml --only arcs` on two cores of a clean clone
of commit fd5402d while other runs used four other cores, took 2496 s and
4864 s of CPU. Of that, the E to Q runs of CG4 over its sampled input states
took about 3300 s of CPU, and its leakage deck about 1050 s. Run in the same
way at the same time, the logic check alone took 505 s, and the spec check
alone 938 s with 1823 s of CPU. The miss is listed in `signoff/pending`.

## Sign-off

The library is judged by the `signoff` command, which the project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that every failing item is listed, with
its reason, in `signoff/pending`. The specification's part of the
configuration, `signoff/ovtl_hv.limits.toml`, is locked and is copied
unchanged.

## Layout of the repository

| path | holds |
|---|---|
| `tech/` | the rule table |
| `cells/` | one parameter file per cell |
| `ovtl/` | the Python package: `layout`, the CRTL device row and its wiring `row`, the CRTL capacitor arrays `capacitors`, `circuit` with the CRTL circuit `crtl`, `lef` with the OpenROAD pin-access check `openroad`, `verilog`, the characteriser `char` of the static cells and `char_crtl` of the CRTL cells with its ngspice runner `spice` and Liberty template, the OpenSTA check `sta` of a CG4 into a MAJ3, the datasheet writer `datasheet`, the studies in `study` with the worst-case pattern search `worstcase`, the static carry-generate `static_cg` and the bisection `search`, the rule table and deck readers |
| `benches/` | the logical-effort bench `le`, the kit comparison, the MAJ3 and CG4 function benches of `function` and the offset benches of `offset` on the shared CRTL sequence and judge of `crtl`, the memory benches of `memory`, the CG4 threshold-plate skew bench, the plate settling benches `settle_maj3` and `settle_cg4` on the shared code of `settle`, the carry-generate comparison `compare_cg4` with the static cells' own function bench `static_cg`, and the standalone comparison `resolution` of the sense amplifier's resolution time, extracted against schematic, the wiring table `wiring` of the sense amplifier's nets, the CRTL cells' E low and offset-margin benches of `contour`, the hold benches `hold_maj3` and `hold_cg4` on the shared code of `hold`, the short-pulse benches `pulse_maj3` and `pulse_cg4` on the shared code of `pulse`, the driven hold benches `driven_hold_maj3` and `driven_hold_cg4` on the shared code of `driven_hold`, which place the data at OpenSTA's zero hold slack with E and the data driven by INVX1 and INVX4, and the routing probe `probe_route` |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, generated by `make` |
| `doc/datasheets/` | one datasheet page per cell with its pictures, generated by `make` with `python -m ovtl.datasheet` |
| `signoff/` | sign-off configurations of the library and of the static carry-generate, locked limits, open items |
| `doc/` | row template, CRTL cells, CRTL function benches, characterisation, kit comparison, studies and design review |
| `tests/` | pytest tests, their cases and the planted faults |
