# Performance

## Lookup-table build

`bench/lut_speed.py` builds the default tables of both kits and then runs one operating point a process, one process at a time, a dozen times a kit. It prints the whole build time, the points a worker covers in a second in the batched build, the same for one point a process, and their ratio. It is a benchmark, not a timed test, and CI does not run it.

```
.venv/bin/python bench/lut_speed.py
```

A point is one bias of one unit at one length, with all ten quantities of the table. The batched figure divides the fine-grid points by the summed wall time of the batches, which also covers the noise grid, the raw-file reading and the checks of each run. The single-point run only writes and reads one operating point, so the ratio understates the gain.

The figures below come from one run of that command on the tool machine on 23 December 2026: an AMD EPYC with 8 cores, 8 workers, Python 3.11.7 and ngspice-45.

| kit | points | whole build (s) | batched points a second a worker | single points a second | ratio |
|---|---|---|---|---|---|
| sky130 | 15610320 | 69.9 | 30972 | 0.23 | 137243 |
| sg13g2 | 16043940 | 64.1 | 34634 | 19.14 | 1809 |

SKY130's ratio is large because its combined model library takes about 4 s to load, which a single-point run spends on every point. SG13G2 loads its OSDI models in well under a second.

Those figures were taken on tables of ten quantities, before CDG was added. The benchmark has not been run on the present tables. The `make lut` build that made them, on the same machine with 8 workers, reported 63.4 s for SKY130 and 59.8 s for SG13G2, and 33583 and 36731 points a second a worker.

## Sizing

`sahel size` runs in one process. On the tool machine, with other work sharing the cores, `sahel size --kit sky130` took 97 s and judged 1825 candidates, and `sahel size --kit sg13g2 --binding-from signoff/cfia_sky130.limits.toml` took 17 s and judged 8. CI does not run the sizing, because it builds only the small grids.
