# Continuous integration

`.ci/run` is the whole CI job. You run it from a clean clone of main with an empty HOME.

```
git clone . /tmp/ci-clone && cd /tmp/ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run
```

It installs the Debian packages that it uses when they are missing, checks that the kit tools are on PATH, makes the virtual environment, runs `make design` with the small lookup-table grids of `tests/cases/lut`, rebuilds every netlist of both kits and the port-array layouts from source and fails when the committed netlists differ, runs `make test`, prints `signoff/pending`, and runs `signoff run` on both configurations. It fails when either configuration ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. It prints the wall time of each stage and the total at the end.

## Stage times

The run below was made on the tool machine from a clean clone of commit a6a2df6, pinned to two cores with `taskset -c 0,1`, which is the size of a CI machine, with an empty HOME. The Debian packages were already installed, so the install stage only checked them. Other ngspice runs of the same session shared the machine during the tests stage and part of the SKY130 sign-off stage, so those two stages ran slower than on an idle machine.

| stage | 2 cores (s) |
|---|---|
| install packages | 0 |
| check tools | 0 |
| venv | 8 |
| build tables, netlists, layouts | 56 |
| tests | 1556 |
| pending list | 0 |
| signoff cfia_sky130 | 1135 |
| signoff cfia_sg13g2 | 818 |
| total | 3573 |

The tests passed 777 of 780, and the other 3 were the expected failures that `signoff/pending` lists as `sahel:miss:cfia_gain_error_loop`, `sahel:miss:prediction_cfia_gain_error_sky130` and `sahel:miss:prediction_cfia_gain_error_sg13g2`. Both configurations ended in `SIGNOFF OPEN`. The SKY130 port bench of `tests/test_port.py` still takes most of the test stage (127 decks, the port guide, `doc/port.md`, section One sample a deck). The whole-core decks of the tests run once a session for each kit at tt and are shared by `tests/test_cfia.py` and `tests/test_predictions.py`. The two `signoff run` stages run the 20 spec decks of each kit and the 10 runs of the handover deck, and the SKY130 stage also runs the common-mode sweep of its stretch row at one corner. That sweep is a single run of eleven operating points and 22 AC analyses, so it holds one core for several minutes while the other core finishes the rest. Every deck finds its operating points by a transient of 60 us in steps of 20 ns (the core guide, section Spec benches).

The job took 59.6 minutes of the 60 allowed on two cores, with the load of the other runs in it. Before the handover benches the same job took 41 minutes on an idle machine, with 1218 s of tests, 517 s for SKY130 and 668 s for SG13G2. A fresh machine that lacks make, patch, git, rsync or python3-venv adds the time of one `apt-get update` and install, which was not measured here.

A run of commit 1edafd1 from a clean clone, pinned to six cores with `taskset -c 2-7`, passed in 1824 s: 851 s of tests, 627 s for SKY130 and 296 s for SG13G2.

## What CI does not run

CI does not build the default lookup-table grids, which take about a minute a kit on eight cores (`doc/performance.md`), and it does not run `sahel lut --check` on them. Those runs and their figures are in `doc/lut.md`. `bench/lut_speed.py` is not run either. Without the default tables, CI does not run `sahel size`. It checks the committed design points instead, through the netlists rebuilt from them and the schematic comparisons.

The SG13G2 port report and the crossings of the port bench (`sahel port --kit sg13g2 --report` and `sahel port --kit sky130 --crossings`) are not part of CI. Their figures are in the port guide.

Of the whole-core spec decks, CI runs every deck at the five corners of both kits through `signoff run`, and the gain, loop and noise decks at tt of both kits, the loop deck and a closed gain deck at SKY130's ff_hot and the unit-noise decks in the tests. The common-mode sweep of the handover runs in CI at SKY130's ff_cold alone. Its other SKY130 corners and every SG13G2 corner run with `signoff sim`, outside CI, and their figures are in the core guide, section At the steering threshold. The averaging option (`sahel cfia --loop avg`, one run a corner) is not part of CI. Its figures and misses are in the core guide, `doc/core.md`, section The averaging loop.

Of the open-loop core benches, CI runs the SKY130 operating points at the five corners and the loop and distortion benches at tt, in `tests/test_core.py`. The SKY130 loop and distortion benches at the other four corners, every SG13G2 core bench (`sahel core --kit sg13g2`, about 7 minutes on one core) and the crossings (`sahel core --kit sky130 --op --crossings`) are not part of CI. Their figures are in the core guide, `doc/core.md`.

The hand-sizing study in `benches/device` is not part of CI. Its last run took 79 s with four workers, and its figures are quoted in Hand sizing of the port arrays, section Running the study and after. Its runs, figure functions and one device bench of each kit are tested in `tests/test_hand_sizing.py`, and the run layer in `tests/test_ngspice.py`, both of which CI runs.

In a clone outside the project folder `signoff` finds no locked limits to compare, and its lock check reports N/A. In the project folder the same check passes.
