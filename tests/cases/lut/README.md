# Lookup-table test cases

These grids and the committed table are the inputs of `tests/test_lut.py` and `tests/test_lut_runs.py`.

| file | what it is |
|---|---|
| small_sky130.toml, small_sg13g2.toml | the small grids that CI builds and holds to direct ngspice runs, with the three check points of the default grids |
| point_sg13g2.toml | one small SG13G2 batch, for the run, environment and parser tests |
| tiny_sky130.toml | the grid of the committed table |
| tiny/sky130_fd_pr__nfet_g5v0d10v5_tt_t27.npz | a table made by the tool from tiny_sky130.toml, for the lookup tests that run without ngspice |

The committed table was made with this command, which its header names. A test builds it again and compares it with the committed one.

```
sahel lut --kit sky130 --grid tests/cases/lut/tiny_sky130.toml --out tests/cases/lut/tiny --runs build/lut/tiny_runs
```
