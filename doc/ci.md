# Continuous integration

`.ci/run` is the whole CI job. You run it from a clean clone of main with an empty HOME.

```
git clone . /tmp/ci-clone && cd /tmp/ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run
```

It installs the Debian packages that it uses when they are missing, checks that the kit tools are on PATH, makes the virtual environment, rebuilds the port-array netlists and layouts from source and fails when the committed netlists differ, runs `make test`, prints `signoff/pending`, and runs `signoff run` on both configurations. It fails when either configuration ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. It prints the wall time of each stage and the total at the end.

## Stage times

Both runs below were made on the tool machine from clean clones of commit 318ccbc. The first had all eight cores. The second was pinned to two cores with `taskset -c 0,1`, which is the size of a CI machine. The Debian packages were already installed, so the install stage only checked them.

| stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install packages | 0 | 0 |
| check tools | 0 | 0 |
| venv | 10 | 12 |
| build netlists and layouts | 2 | 1 |
| tests | 14 | 14 |
| pending list | 0 | 0 |
| signoff cfia_sky130 | 13 | 13 |
| signoff cfia_sg13g2 | 1 | 1 |
| total | 40 | 41 |

On two cores the run used 43 s of user time, so no stage waits for a core. A fresh machine that lacks make, patch, git, rsync or python3-venv adds the time of one `apt-get update` and install. That time was not measured here. The job is far inside the 60 minutes allowed on two cores today, and the margin is kept for the whole-core benches and the layout faults that come later.

## What CI does not run

The hand-sizing study in `benches/device` is not part of CI. It takes 82 s with six workers and its figures are quoted in `doc/hand_sizing.md`. Its parsers and figure functions are tested in `tests/test_hand_sizing.py`, which CI runs.

In a clone outside the project folder `signoff` finds no locked limits to compare, and its lock check reports N/A. In the project folder the same check passes.
