# Continuous integration

`.ci/run` is the whole CI job. You run it from a clean clone of main with an empty HOME.

```
git clone . /tmp/ci-clone && cd /tmp/ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run
```

It installs the Debian packages that it uses when they are missing, checks that the kit tools are on PATH, makes the virtual environment, runs `make design` with the small lookup-table grids of `tests/cases/lut`, rebuilds the port-array netlists and layouts from source and fails when the committed netlists differ, runs `make test`, prints `signoff/pending`, and runs `signoff run` on both configurations. It fails when either configuration ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. It prints the wall time of each stage and the total at the end.

## Stage times

The run below was made on the tool machine from a clean clone of commit 7d9d4c6, pinned to two cores with `taskset -c 0,1`, which is the size of a CI machine. The table builds and the benches then ran two workers. The Debian packages were already installed, so the install stage only checked them.

| stage | 2 cores (s) |
|---|---|
| install packages | 0 |
| check tools | 1 |
| venv | 7 |
| build tables, netlists, layouts | 59 |
| tests | 1032 |
| pending list | 0 |
| signoff cfia_sky130 | 40 |
| signoff cfia_sg13g2 | 1 |
| total | 1140 |

The tests passed 681 of 681. The SKY130 port bench of `tests/test_port.py` takes most of the test stage. It runs 127 ngspice decks, five gm sweeps, the PMOS match, the noise point and 40 mismatch samples at each of three corners, one deck a sample at about 7 s each (the port guide, `doc/port.md`, section One sample a deck). The short form of the core benches in `tests/test_core.py` runs 7 decks, the operating points at five corners and the loop and distortion at tt. Run alone with pytest on the tool machine, it took 89 s, and `tests/test_predictions.py`, the prediction benches of both kits, took 12 s.

The table stage builds the small grid of both kits, 16 batches, and makes the generator venv from PyPI before it writes the netlists of both kits. A fresh machine that lacks make, patch, git, rsync or python3-venv adds the time of one `apt-get update` and install. That time was not measured here. The job is well inside the 60 minutes allowed on two cores, and the margin is kept for the whole-core benches and the layout faults that come later.

## What CI does not run

CI does not build the default lookup-table grids, which take about a minute a kit on eight cores (`doc/performance.md`), and it does not run `sahel lut --check` on them. Those runs and their figures are in `doc/lut.md`. `bench/lut_speed.py` is not run either. Without the default tables, CI does not run `sahel size`. It checks the committed design points instead, through the netlists rebuilt from them and the schematic comparisons.

The SG13G2 port report and the crossings of the port bench (`sahel port --kit sg13g2 --report` and `sahel port --kit sky130 --crossings`) are not part of CI. Their figures are in the port guide.

Of the open-loop core benches, CI runs the SKY130 operating points at the five corners and the loop and distortion benches at tt, in `tests/test_core.py`. The SKY130 loop and distortion benches at the other four corners, every SG13G2 core bench (`sahel core --kit sg13g2`, about 7 minutes on one core) and the crossings (`sahel core --kit sky130 --op --crossings`) are not part of CI. Their figures are in the core guide, `doc/core.md`.

The hand-sizing study in `benches/device` is not part of CI. Its last run took 79 s with four workers, and its figures are quoted in Hand sizing of the port arrays, section Running the study and after. Its runs, figure functions and one device bench of each kit are tested in `tests/test_hand_sizing.py`, and the run layer in `tests/test_ngspice.py`, both of which CI runs.

In a clone outside the project folder `signoff` finds no locked limits to compare, and its lock check reports N/A. In the project folder the same check passes.
