# sahel-gmid

sahel-gmid sizes low-noise instrumentation front ends on open PDKs. It builds gm/ID tables from ngspice, sizes a design with hand equations at the least supply current, writes one design to SKY130 and SG13G2, measures it with ngspice testbenches, lays it out with Magic Tcl, and hands over a symbol, a LEF, a Verilog-A model and a datasheet.

The design that proves the tool is a fully differential indirect current-feedback instrumentation amplifier (CFIA) with a gain of 2, built on a fully balanced differential-difference amplifier. Its specification is locked in `signoff/cfia_sky130.limits.toml` and `signoff/cfia_sg13g2.limits.toml`.

## What is built today

| part | state |
|---|---|
| cfia_quad_n, cfia_quad_p | the matched NMOS and PMOS port arrays, sized by `sahel size` and netlisted by an Hdl21 generator on both kits. The SKY130 arrays have a Magic layout that passes DRC, LVS and extraction in `signoff` |
| cfia_port, cfia_threshold | the tails, steering pair, mirrors and power-down clamps of each input port, and the steering threshold of both, sized by `sahel size` and netlisted on both kits. Schematic only |
| cfia_bias, cfia_fold, cfia_out, cfia_ol | the bias, the folded-cascode summing stage, the class-AB output stage and the open-loop core that joins them with the ports, sized by `sahel size` with hand sizes for the bias and class-AB control, and netlisted on both kits. Schematic only |
| cfia_cmfb, cfia_fbnet, cfia | the common-mode loop with complementary sense pairs, the feedback network of res_xhigh_po or rppd units with MIM bypass capacitors, and the whole core with power-down, netlisted on both kits from the design point. Schematic only |
| cfia_pseudores, cfia_cmfb_avg, cfia_avg | the reference paper's common-mode loop with pseudoresistor averagers, kept as a generator option on both kits. Schematic only |
| whole-core benches | the gain, loop, noise and power decks in `benches/cfia`, which `signoff run` judges at every corner on the schematic and `sahel cfia` runs while you design, and the handover decks, which hold the core with its input common mode at the ports' steering threshold, described in the core guide, `doc/core.md` |
| core bench | `sahel core`, the operating points at four input common modes, the loop gain and the output-stage distortion of cfia_ol, described in the core guide, `doc/core.md`. `tests/test_core.py` holds the SKY130 figures to their bounds and to the sizing's predictions |
| port bench | `sahel port`, the gm sweep, PMOS match, noise and mismatch benches of both ports with their cells, described in the port guide, `doc/port.md`. `tests/test_port.py` holds the SKY130 figures to the plan's bounds, and the SG13G2 figures are reported |
| generators | `sahel netlist`, Hdl21 generators run in a venv of their own, described in `doc/generator.md` |
| run layer | `sahel_gmid.ngspice`, the one module that runs every ngspice deck of the tool, each in a folder of its own with one thread and a fixed seed, described in `doc/runs.md` |
| guard-ring rule | `rules/guard_ring.py`, a KLayout check that each array sits inside a closed tap ring of the right type |
| lookup tables | `sahel lut`, gm/ID tables of the four MOS devices of both kits at every corner and temperature of the specification, held to direct ngspice runs, described in `doc/lut.md` |
| sizing | `sahel size`, hand equations for every row of the specification fed from the tables at every corner, and a search for the least supply current, which writes `design/cfia_sky130.toml` and `design/cfia_sg13g2.toml`, described in `doc/sizing.md` |
| schematic comparisons | `sahel check`, each kind of predicted figure held to ngspice on small circuits and on the whole core at tt, described in `doc/check.md` |
| hand-sizing study | `benches/device/hand_sizing.py`, the single-device, pair and mismatch ngspice runs behind the first hand sizes and the handover finding, described in `doc/hand_sizing.md` |
| kit passives and mismatch | the feedback resistor unit, the MIM capacitor and the VT mismatch of both kits in `kits/`, held to ngspice and described in `doc/kits.md`. SKY130's ngspice model gives the resistor no thermal noise and no temperature dependence, so the SKY130 noise deck injects each feedback unit's thermal noise itself |
| everything else | listed in `signoff/pending`, a row for each part, row or fault that isn't built or met yet |

## Set-up

You need the tool machine's kits and programs on PATH: Magic, Netgen, ngspice, KLayout, Python 3.11 and the PDKs under `$PDK_ROOT` (`/opt/pdk` by default). Two commands then do all the set-up on a fresh machine.

```
make design   # venvs, lookup tables, sizing, schematic comparisons, port-array netlists and layouts
make test     # the test suite (pytest)
```

`make design` makes the main venv `.venv` and the generator venv `.venv-gen`, and writes the lookup tables to `build/lut/sky130` and `build/lut/sg13g2`, the design points to `design/`, the netlists to `netlist/sky130` and `netlist/sg13g2` and the layouts to `build/layout/sky130` (`.mag` and `.gds`). The tables take about a minute a kit on eight cores and 600 MB a kit. Sizing needs the tables of every corner, so a build on the small test grids (`LUT_GRIDS`, as CI does) keeps the committed design points and skips `make size` and `make check`. `make guard-ring` runs the guard-ring rule on the built layouts.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and does not ship. Run it from the project root on each configuration.

```
make signoff
```

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends with `SIGNOFF OPEN` failed only on rows of `signoff/pending`, the list of what is not met or not built yet. CI runs `.ci/run`, which prints that list and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Each configuration runs the four spec decks of `benches/cfia` at the five corners of its limits file on the generated schematic of `cfia`, since the core is not laid out yet. A row that the schematic meets keeps its row in `signoff/pending` until the layout exists, and says so with its figure and worst corner.

## Port arrays

Each array holds the four matched devices of the two input ports of the core. Each device is split into equal units in a common-centroid square, so that A_IN, A_FB, B_IN and B_FB share one centroid. A ring of dummy units surrounds the square, and a closed tap ring on the body net surrounds the whole array. Tap rungs cross the array between the rows of units, so that every diffusion is within the kit's latch-up distance of a tap.

| port | cfia_quad_n | cfia_quad_p |
|---|---|---|
| INP, FBP, INN, FBN | gates of A_IN, A_FB, B_IN, B_FB | the same |
| A_IN_D, A_FB_D, B_IN_D, B_FB_D | drains | drains |
| A_TAIL_N, B_TAIL_N | sources of port A and port B | |
| A_TAIL_P, B_TAIL_P | | sources of port A and port B |
| VSS | body, dummies and ring | |
| VDD | | body, dummies and ring |

The sizes and the array spacing are in `design/cfia_sky130.toml`, which `sahel size` writes (`doc/sizing.md`). The array spacing is kept from the previous file. `sahel netlist --kit K` writes the netlists of kit K through `generators/cfia_quad.py` (`doc/generator.md`), and `sahel layout --kit sky130`, which `make layout` calls, draws the layout with `layout/sky130/cfia_quad.tcl` and the kit's Magic device generators.

## Repository

| path | contents |
|---|---|
| src/sahel_gmid/ | the Python package and the `sahel` command |
| kits/ | kit descriptions: devices, model library and corner sections, init and OSDI files, how ngspice names each model value, and the default lookup-table grid |
| design/ | committed design points and the sizing search (`search.toml`) |
| generators/ | Hdl21 generators, one module a cell kind, and the pinned requirements of their venv |
| netlist/ | generated netlists, committed, each naming its generator |
| layout/sky130/ | Magic Tcl |
| rules/ | the project's own KLayout checks |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| benches/device/ | the hand-sizing study and its ngspice decks |
| benches/port/ | the deck template of the port bench |
| benches/core/ | the deck template of the open-loop core bench |
| benches/cfia/ | the spec decks of the whole core, run by `signoff` and `sahel cfia` |
| benches/predict/ | the templates of the schematic comparisons |
| bench/ | the lookup-table speed benchmark |
| doc/ | the design review table (`design_review.rst`), the sub-block rules (`blocks.md`), the hand-sizing note, the lookup-table guide (`lut.md`), the kit passives guide (`kits.md`), the sizing guide (`sizing.md`), the schematic comparisons (`check.md`), the port guide (`port.md`), the core guide (`core.md`), the generators (`generator.md`), the ngspice run layer (`runs.md`), the benchmark figures (`performance.md`) and the CI times (`ci.md`) |
| tests/ | pytest, with tests/cases for inputs the project writes and tests/faults for planted test bugs |
