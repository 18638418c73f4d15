# Continuous integration

`.ci/run` is the whole CI job. You run it from a clean clone of main with an empty HOME.

```
git clone . /tmp/ci-clone && cd /tmp/ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run
```

It installs the Debian packages that it uses when they are missing, checks that the kit tools are on PATH, makes the virtual environment, runs `make design` with the small lookup-table grids of `tests/cases/lut`, rebuilds the port-array netlists and layouts from source and fails when the committed netlists differ, runs `make test`, prints `signoff/pending`, and runs `signoff run` on both configurations. It fails when either configuration ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. It prints the wall time of each stage and the total at the end.

## Stage times

The run below was made on the tool machine from a clean clone of commit 578c223, pinned to two cores with `taskset -c 0,1`, which is the size of a CI machine. The table builds then ran two workers. The Debian packages were already installed, so the install stage only checked them.

| stage | 2 cores (s) |
|---|---|
| install packages | 0 |
| check tools | 0 |
| venv | 7 |
| build tables, netlists, layouts | 52 |
| tests | 104 |
| pending list | 0 |
| signoff cfia_sky130 | 36 |
| signoff cfia_sg13g2 | 1 |
| total | 200 |

The table stage builds the small grid of both kits, 16 batches, and makes the generator venv from PyPI before it writes the netlists of both kits. Made alone on eight cores, the generator venv took 13 s. The tests build the same small grids again into `build/tests/lut`, hold them to direct ngspice runs, and run the one-batch SG13G2 grid for the run and parser tests. They also size a synthetic design on synthetic tables, hold the kit passives to ngspice, run the four schematic comparisons of `sahel check` on both committed design points, run the run-layer tests and one device bench of the hand-sizing study on each kit, and write both kits' arrays through the generators. A fresh machine that lacks make, patch, git, rsync or python3-venv adds the time of one `apt-get update` and install. That time was not measured here. The job is far inside the 60 minutes allowed on two cores, and the margin is kept for the whole-core benches and the layout faults that come later.

## What CI does not run

CI does not build the default lookup-table grids, which take about a minute a kit on eight cores (`doc/performance.md`), and it does not run `sahel lut --check` on them. Those runs and their figures are in `doc/lut.md`. `bench/lut_speed.py` is not run either. Without the default tables, CI does not run `sahel size`. It checks the committed design points instead, through the netlists rebuilt from them and the schematic comparisons.

The hand-sizing study in `benches/device` is not part of CI. Its last run took 79 s with four workers, and its figures are quoted in Hand sizing of the port arrays, section Running the study and after. Its runs, figure functions and one device bench of each kit are tested in `tests/test_hand_sizing.py`, and the run layer in `tests/test_ngspice.py`, both of which CI runs.

In a clone outside the project folder `signoff` finds no locked limits to compare, and its lock check reports N/A. In the project folder the same check passes.
