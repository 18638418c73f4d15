# ngspice runs

Every ngspice simulation of the tool goes through one run layer, the module `sahel_gmid.ngspice`. The lookup-table build and its check against direct runs (`sahel lut`), the schematic check (`sahel check`), the hand-sizing study, the lookup-table benchmark and the tests all hand their decks to it. It gives each deck a folder of its own with the kit's init file, one thread, a fixed seed and the kit's environment, runs the decks side by side in a pool of workers, and reads what each run must leave. Anything missing fails the run with the name of its folder.

## Running decks

You describe a deck as a `Run` and hand it to `execute` for one run or to `run_all` for many.

```python
from sahel_gmid import kit as kits
from sahel_gmid import ngspice

kit = kits.load("sky130")
sweep = ngspice.Table("divider.txt", ("v-sweep", "v(out)"), 5)
run = ngspice.Run("divider", "divider.spice", text, figures=("ratio",), tables=(sweep,))
result = ngspice.execute(kit, run, "build/runs")
result.figures["ratio"], result.tables["divider.txt"]
```

| field of Run | meaning |
|---|---|
| name | name of the run folder under the root |
| deck | file name of the deck in the folder |
| text | the deck |
| figures | keys that the log must report |
| tables | a `Table(file, columns, rows)` for each table that the deck writes |
| seed | the run's seed, 1 unless you give another |
| reader | a module-level function that the worker calls as `reader(kit, result)` once the log and tables are read |
| meta | anything you want back with the result |

| call | what it does |
|---|---|
| `execute(kit, run, root)` | runs one deck in ROOT/NAME, reads it and returns a `Result` |
| `run_all(kit, runs, root, workers, progress)` | runs every deck in a pool and returns the results by run name, in the order given |
| `read(folder, run, status)` | reads a finished folder as `execute` does, returning the figures and tables |
| `read_log(folder, status)` | judges a log by itself, returning its figures |
| `workers_for(count, runs)` | the number of workers that `run_all` takes |

A `Result` holds the run, its folder, the figures as a dict, the tables as arrays by file name, the wall time in seconds, and in `data` what the reader returned. The lookup-table build uses the reader to parse its raw files in the worker and to delete them there, so that only the arrays travel back.

## Writing a deck

- Start the deck with a title line, as in any SPICE deck, because the run layer puts its seed line after the first line.
- Report each figure with `echo "sahel: KEY $&VECTOR"`. KEY is one token. Where a figure belongs to a current, put the current into the key, as in `id_2.5e-05`.
- End the control section with `echo "sahel: end of run"`, the `END_MARKER` of the module, so that a log cut short is told apart from a finished one.
- Write tables with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, so that the first line names the vectors.
- Leave the thread count and the seed to the run layer.

## What a run folder holds

The run layer empties the folder before each run and then writes the following.

| file | content |
|---|---|
| `.spiceinit` | the kit's init file, followed by `set num_threads=1` and `set rndseed=SEED` |
| the deck | the deck as run, with `.option seed=SEED` after the title unless the deck sets that seed itself |
| `ngspice.log` | everything ngspice printed |
| tables and raw files | what the deck wrote, less the raw files that a reader deleted |

You can repeat a run by hand in its folder with `ngspice -b DECK`, once PDK and PDK_ROOT are set as the kit description says. Run folders must lie outside the repository or under `build/`, and the run layer refuses any other place before it deletes anything.

## Seeds

The run's seed is set in two places, because ngspice draws from two generators. `set rndseed` in the init file fixes the functions of the control section, such as sgauss and sunif. It does not reach the netlist. ngspice seeds the generator behind `agauss` in parameters and in the kits' mismatch models from its process id after it has read the init file. The run layer therefore also writes `.option seed=SEED` after the deck's title, which holds while the circuit is parsed.

A deck may keep its own `.option seed=` only when it names the run's seed, as the mismatch decks of the hand-sizing study do. Any other seed in the deck, `seed=random`, or a `set rndseed` of another value fails the run before ngspice starts. Two runs with the same seed draw the same values, and runs with different seeds differ. `test_the_seed_is_fixed_before_the_circuit_is_parsed` checks both.

## Threads and environment

Each run has one thread. The init file sets `num_threads=1`, and the environment sets `OMP_NUM_THREADS=1`. A deck that sets another thread count fails. PDK and PDK_ROOT come from the kit description, so an SG13G2 run finds its OSDI models whatever PDK your shell exports.

## Workers

`run_all` runs one deck a worker in a process pool. The number of workers is the count you give, by default the number of cores that the process may use, and never more than the number of runs. A command started under `taskset -c 0-3` therefore takes four workers. No run has a time limit.

| command | workers |
|---|---|
| `sahel lut --workers N` | N, by default one a usable core |
| `sahel check` | one a usable core, four at most, as it has four benches |
| `benches/device/hand_sizing.py --workers N` | N, by default one a usable core |
| `bench/lut_speed.py --workers N` | N for the build, one at a time for the single points |

The pool calls `progress(result, done, total)` in your process as each run ends, and the commands print a line from it.

## Failures

The first run that fails stops the pool. The runs not yet started are cancelled, the running ones end, and `run_all` raises a `RunError` whose message begins with the failed run's folder.

```
build/runs/broken: ngspice exited with 1 (Error: incomplete or empty netlist)
```

| cause | message after the folder |
|---|---|
| ngspice exits with a status other than 0 | `ngspice exited with N`, with the log's first error line |
| ngspice is stopped by a signal | `ngspice was stopped by signal N` |
| no ngspice on PATH | `ngspice is not on PATH` |
| no log | `ngspice.log is missing` |
| a log line that starts with Error or fatal | that line |
| no end marker in the log | `the log stops before 'sahel: end of run'` |
| a `sahel:` line that is not one key and one finite number, or a key reported twice | `unparsed line '...'` |
| a figure of the run missing from the log | `missing figure 'KEY'` |
| a table missing or empty | `table FILE is missing`, `table FILE is empty` |
| a vector missing from a table's header, or a header that differs | `table FILE lacks the vector 'V'`, `table FILE has the header '...'` |
| a row that does not parse, has too few values or holds a value that is not finite | `unparsed line N of FILE: '...'` |
| a wrong number of rows | `table FILE has N rows, expected M` |
| a seed or thread count of the deck's own | `the deck sets the seed ...`, `the deck sets num_threads=...` |
| a run folder in the repository outside `build/` | `run folders lie outside the repository or under build/` |
| two runs of one name | `two runs share this folder` |
| an error raised by the reader | the reader's message |

`sahel check` reports the failed run as the failure of its bench and judges no figure, and the other commands stop with the message.

## Tests

`tests/test_ngspice.py` runs resistor dividers and a deck with a random resistor through the run layer. It checks the folder, the init file and the seed line, the environment that a run sees, the seeds, each failure of a real run and of a written folder, the worker count, the pool's progress, and a failure in either order of the runs. It also checks that the kit name `nokit` fails before the run layer is reached, and that the table build goes through `run_all`.

```
.venv/bin/python -m pytest tests/test_ngspice.py -q
```
