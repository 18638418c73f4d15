"""The ngspice run layer."""

import os

import numpy as np
import pytest

from sahel_gmid import kit as kits
from sahel_gmid import lut, ngspice
from sahel_gmid.cli import main
from sahel_gmid.design import ROOT, DesignError

END = f'echo "{ngspice.END_MARKER}"'
DIVIDER_TABLE = ngspice.Table("divider.txt", ("v-sweep", "v(out)"), 5)


def divider(lower="3k", figures=("ratio",), tables=(DIVIDER_TABLE,), end=END, extra=()):
    """A resistor divider that echoes its ratio and writes v(out) against the input over five points."""
    return "\n".join(["* Resistor divider", "v1 in 0 1", "r1 in out 1k", f"r2 out 0 {lower}",
                      ".control", "op", "let ratio = v(out)/v(in)", 'echo "sahel: ratio $&ratio"',
                      "dc v1 0 1 0.25", "set wr_singlescale", "set wr_vecnames", "wrdata divider.txt v(out)",
                      *extra, end, ".endc", ".end", ""])


def divider_run(name="divider", **changes):
    figures = changes.pop("figures", ("ratio",))
    tables = changes.pop("tables", (DIVIDER_TABLE,))
    seed = changes.pop("seed", ngspice.DEFAULT_SEED)
    return ngspice.Run(name, "divider.spice", divider(**changes), figures=figures, tables=tables, seed=seed)


# One run with a random resistor at parse time and a random number in the control section
RANDOM = "\n".join(["* Random resistor", ".param rval = agauss(1000, 100, 1)", "v1 a 0 1", "r1 a 0 {rval}",
                    ".control", "op", "let r = -1/i(v1)", "let g = sgauss(0)",
                    'echo "sahel: r $&r"', 'echo "sahel: g $&g"', END, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def random_run(name, seed, text=RANDOM):
    return ngspice.Run(name, "random.spice", text, figures=("r", "g"), seed=seed)


# A run and its folder

def test_a_divider_runs_in_its_own_folder(kit, tmp_path):
    result = ngspice.execute(kit, divider_run(), tmp_path)
    print(f"{result.folder}: ratio {result.figures['ratio']:g} in {result.seconds:.2f} s")
    assert result.folder == tmp_path / "divider"
    assert sorted(path.name for path in result.folder.iterdir()) == [".spiceinit", "divider.spice", "divider.txt",
                                                                     ngspice.ERRORS, ngspice.LOG]
    assert result.figures == {"ratio": pytest.approx(0.75)}
    assert np.allclose(result.tables["divider.txt"], [[0.25 * k, 0.1875 * k] for k in range(5)])
    assert result.seconds > 0

    # Check the init file and the seed line after the title
    init = (result.folder / ".spiceinit").read_text()
    assert init.startswith(kit.init.read_text().rstrip("\n"))
    assert init.endswith("set num_threads=1\nset rndseed=1\n")
    assert (result.folder / "divider.spice").read_text().splitlines()[:2] == ["* Resistor divider", ".option seed=1"]


def test_a_second_run_empties_the_folder(kit, tmp_path):
    stale = tmp_path / "divider" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("left from an earlier run")
    ngspice.execute(kit, divider_run(), tmp_path)
    print(f"{stale.parent}: {sorted(path.name for path in stale.parent.iterdir())}")
    assert not stale.exists()


def test_a_run_has_the_kit_environment_and_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    kit = kits.load("sg13g2")
    values = ngspice.environment(kit)
    print(f"PDK {values['PDK']}, PDK_ROOT {values['PDK_ROOT']}, OMP_NUM_THREADS {values['OMP_NUM_THREADS']}")
    assert values["PDK"] == "ihp-sg13g2"
    assert values["PDK_ROOT"] == str(kit.root.parent)
    assert values["OMP_NUM_THREADS"] == "1"

    # Let the deck's shell echo what the run sees
    run = divider_run(extra=["shell echo sahel: omp_num_threads $OMP_NUM_THREADS"],
                      figures=("ratio", "omp_num_threads"))
    result = ngspice.execute(kit, run, tmp_path)
    print(f"{result.folder.name}: the run sees OMP_NUM_THREADS = {result.figures['omp_num_threads']:g}")
    assert result.figures["omp_num_threads"] == 1


# Seeds

def test_the_seed_is_fixed_before_the_circuit_is_parsed(kit, tmp_path):
    runs = [random_run("first", 1), random_run("again", 1), random_run("other", 2)]
    results = ngspice.run_all(kit, runs, tmp_path, workers=3)
    for name, result in results.items():
        print(f"{name}: seed {result.run.seed}, resistor {result.figures['r']:.3f} Ohm, "
              f"sgauss {result.figures['g']:.5f}")
    first, again, other = (results[name].figures for name in ("first", "again", "other"))
    assert first == again
    assert first["r"] != other["r"]
    assert first["g"] != other["g"]
    assert "set rndseed=2" in (results["other"].folder / ".spiceinit").read_text()


def test_a_deck_may_keep_its_own_seed_when_it_is_the_run_seed(kit, tmp_path):
    own = RANDOM.replace("* Random resistor\n", "* Random resistor\n.option seed=5\n")
    results = ngspice.run_all(kit, [random_run("own", 5, own), random_run("layer", 5)], tmp_path, workers=2)
    deck = (results["own"].folder / "random.spice").read_text()
    print(f"deck seed: {results['own'].figures}, run layer seed: {results['layer'].figures}")
    assert deck == own
    assert results["own"].figures == results["layer"].figures


@pytest.mark.parametrize("line, seed, message", [
    (".option seed=5", 1, "the deck sets the seed 5, not the run's seed 1"),
    (".options reltol=1e-6 seed=random", 1, "the deck sets the seed random"),
    ("set rndseed=3", 1, "the deck sets the seed 3"),
    ("set num_threads=4", 1, "the deck sets num_threads=4; a run has one thread"),
    ("", 0, "the seed must be a whole number of at least 1, not 0"),
    ("", True, "the seed must be a whole number"),
    ("", "1", "the seed must be a whole number"),
])
def test_a_seed_or_thread_count_of_its_own_fails(kit, tmp_path, line, seed, message):
    text = RANDOM.replace("* Random resistor\n", f"* Random resistor\n{line}\n")
    with pytest.raises(ngspice.RunError, match=message) as error:
        ngspice.execute(kit, random_run("seeded", seed, text), tmp_path)
    print(error.value)
    assert error.value.folder == tmp_path / "seeded"
    assert not (tmp_path / "seeded").exists()


# Failures of a real run

@pytest.mark.parametrize("run, message", [
    (ngspice.Run("broken", "broken.spice", "* Broken deck\nr1 a 0\n.end\n"), "ngspice exited with 1"),
    (divider_run("cut", end=""), "the log stops before 'sahel: end of run'"),
    (divider_run("figure", figures=("ratio", "gain")), "missing figure 'gain'"),
    (divider_run("column", tables=(ngspice.Table("divider.txt", ("v-sweep", "v(out)", "v(in)"), 5),)),
     r"table divider.txt lacks the vector 'v\(in\)'"),
    (divider_run("rows", tables=(ngspice.Table("divider.txt", ("v-sweep", "v(out)"), 6),)),
     "table divider.txt has 5 rows, expected 6"),
    (divider_run("table", tables=(ngspice.Table("sweep.txt", ("v-sweep",), 5),)), "table sweep.txt is missing"),
    (divider_run("echo", extra=['echo "sahel: ratio of two"']), "unparsed line 'sahel: ratio of two'"),
    (divider_run("twice", extra=['echo "sahel: ratio 0.5"']), "unparsed line 'sahel: ratio 0.5'"),
    (divider_run("vector", extra=["let lost = v(nowhere)"]), r"Error: .*v\(nowhere\)"),
])
def test_a_failed_run_names_its_folder(kit, tmp_path, run, message):
    with pytest.raises(ngspice.RunError, match=message) as error:
        ngspice.execute(kit, run, tmp_path)
    print(error.value)
    assert str(error.value).startswith(f"{tmp_path / run.name}: ")


def test_a_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.RunError, match="ngspice is not on PATH") as error:
        ngspice.execute(kit, divider_run(), tmp_path)
    print(error.value)
    assert error.value.folder == tmp_path / "divider"


def failing_reader(kit, result):
    raise DesignError(f"nothing to read in {result.run.deck}")


def test_a_reader_error_names_the_folder(kit, tmp_path):
    run = ngspice.Run("read", "divider.spice", divider(), figures=("ratio",), reader=failing_reader)
    with pytest.raises(ngspice.RunError, match="read: nothing to read in divider.spice") as error:
        ngspice.execute(kit, run, tmp_path)
    print(error.value)


# Failures of the reader, on written folders

GOOD_LOG = f"Circuit: * test\nsahel: gm 6.16e-04\nsahel: id 5.0e-05\n{ngspice.END_MARKER}\n"
GOOD_TABLE = " v-sweep a b\n 0.3 1 2\n 0.31 1 2\n"
READ = ngspice.Run("point", "point.spice", "", figures=("gm", "id"),
                   tables=(ngspice.Table("sweep.txt", ("v-sweep", "a", "b"), 2),))


def write_folder(folder, log=GOOD_LOG, table=GOOD_TABLE):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / ngspice.LOG).write_text(log)
    if table is not None:
        (folder / "sweep.txt").write_text(table)
    return folder


def test_notes_on_stderr_stay_out_of_the_log(kit, tmp_path):
    """A convergence note that ngspice writes to stderr must not split an echoed figure."""
    text = ("* gmin stepping\nvdd a 0 1\nd1 a b dmodel\nr1 b 0 1\n.model dmodel d is=1e-30\n"
            ".control\noption gminsteps=1 noopiter\nop\n"
            + "".join(f'let f{k} = v(b)\necho "sahel: f{k} $&f{k}"\n' for k in range(40))
            + f'echo "{ngspice.END_MARKER}"\n.endc\n.end\n')
    run = ngspice.Run("notes", "notes.spice", text, figures=tuple(f"f{k}" for k in range(40)))
    result = ngspice.execute(kit, run, tmp_path)
    notes = (result.folder / ngspice.ERRORS).read_text()
    print(f"stderr: {notes.strip()[:120]!r}")
    assert len(result.figures) == 40


def test_an_error_on_stderr_fails(tmp_path):
    folder = write_folder(tmp_path / "point")
    (folder / ngspice.ERRORS).write_text("Note: Starting dynamic gmin stepping\nError: no such vector vgfound\n")
    with pytest.raises(ngspice.RunError, match="Error: no such vector vgfound"):
        ngspice.read(folder, READ, 0)


def test_a_nodeset_on_a_missing_node_fails(tmp_path):
    folder = write_folder(tmp_path / "point")
    (folder / ngspice.ERRORS).write_text("Warning : Nodeset on non-existent node - xdut.gpq, ignored\n")
    with pytest.raises(ngspice.RunError, match="non-existent node - xdut.gpq"):
        ngspice.read(folder, READ, 0)


def test_a_good_folder_reads(tmp_path):
    figures, tables = ngspice.read(write_folder(tmp_path / "point"), READ, 0)
    print(f"figures {figures}, table {tables['sweep.txt'].tolist()}")
    assert figures == {"gm": 6.16e-4, "id": 5e-5}
    assert tables["sweep.txt"].tolist() == [[0.3, 1, 2], [0.31, 1, 2]]


@pytest.mark.parametrize("log, table, status, message", [
    (GOOD_LOG, GOOD_TABLE, 1, "ngspice exited with 1"),
    (GOOD_LOG + "Error: no such vector vgfound\n", GOOD_TABLE, 1, r"ngspice exited with 1 \(Error: no such vector"),
    (GOOD_LOG, GOOD_TABLE, -9, "ngspice was stopped by signal 9"),
    (None, GOOD_TABLE, 0, "ngspice.log is missing"),
    (GOOD_LOG.replace(f"{ngspice.END_MARKER}\n", ""), GOOD_TABLE, 0, "the log stops before"),
    (GOOD_LOG + "Error: no such vector vgfound\n", GOOD_TABLE, 0, "Error: no such vector vgfound"),
    (GOOD_LOG + "fatal: out of memory\n", GOOD_TABLE, 0, "fatal: out of memory"),
    (GOOD_LOG.replace("sahel: id 5.0e-05\n", ""), GOOD_TABLE, 0, "missing figure 'id'"),
    (GOOD_LOG + "sahel: gds\n", GOOD_TABLE, 0, "unparsed line 'sahel: gds'"),
    (GOOD_LOG + "sahel: gds nan\n", GOOD_TABLE, 0, "unparsed line 'sahel: gds nan'"),
    (GOOD_LOG + "sahel: gds inf\n", GOOD_TABLE, 0, "unparsed line 'sahel: gds inf'"),
    (GOOD_LOG + "sahel: gds 1.0e-06x\n", GOOD_TABLE, 0, "unparsed line"),
    (GOOD_LOG + "sahel: 5e-05 gds 1.0e-06\n", GOOD_TABLE, 0, "unparsed line"),
    (GOOD_LOG + "sahel: gm 7e-04\n", GOOD_TABLE, 0, "unparsed line 'sahel: gm 7e-04'"),
    (GOOD_LOG, None, 0, "table sweep.txt is missing"),
    (GOOD_LOG, "", 0, "table sweep.txt is empty"),
    (GOOD_LOG, " v-sweep a c\n 0.3 1 2\n 0.31 1 2\n", 0, "table sweep.txt lacks the vector 'b'"),
    (GOOD_LOG, " v-sweep b a\n 0.3 1 2\n 0.31 1 2\n", 0, "table sweep.txt has the header 'v-sweep b a'"),
    (GOOD_LOG, " v-sweep a b c\n 0.3 1 2 3\n 0.31 1 2 3\n", 0, "has the header 'v-sweep a b c'"),
    (GOOD_LOG, " v-sweep a b\n 0.3 1 2\n 0.31 1\n", 0, "unparsed line 3 of sweep.txt: '0.31 1'"),
    (GOOD_LOG, " v-sweep a b\n 0.3 1 2\n 0.31 1 nan\n", 0, "unparsed line 3 of sweep.txt"),
    (GOOD_LOG, " v-sweep a b\n 0.3 1 2\n 0.31 1 -inf\n", 0, "unparsed line 3 of sweep.txt"),
    (GOOD_LOG, " v-sweep a b\n 0.3 1 2\n 0.31 1 2x\n", 0, "unparsed line 3 of sweep.txt"),
    (GOOD_LOG, " v-sweep a b\n 0.3 1 2\n", 0, "table sweep.txt has 1 rows, expected 2"),
    (GOOD_LOG, GOOD_TABLE + " 0.32 1 2\n", 0, "table sweep.txt has 3 rows, expected 2"),
])
def test_a_damaged_folder_fails_naming_it(tmp_path, log, table, status, message):
    folder = write_folder(tmp_path / "point", log, table)
    with pytest.raises(ngspice.RunError, match=message) as error:
        ngspice.read(folder, READ, status)
    print(error.value)
    assert str(error.value).startswith(f"{folder}: ")


# Pool

def test_workers_follow_the_count_the_cores_and_the_runs():
    cores = len(os.sched_getaffinity(0))
    print(f"{cores} usable cores")
    assert ngspice.default_workers() == cores
    assert ngspice.workers_for(None, 1000) == cores
    assert ngspice.workers_for(None, 1) == 1
    assert ngspice.workers_for(3, 10) == 3
    assert ngspice.workers_for(10, 3) == 3
    for count in (0, -1, 1.5, True, "4"):
        with pytest.raises(DesignError, match="whole number of at least 1"):
            ngspice.workers_for(count, 10)


def test_run_all_reports_each_run_as_it_finishes(kit, tmp_path):
    lowers = {"divider_a": "1k", "divider_b": "3k", "divider_c": "9k"}
    runs = [divider_run(name, lower=lower) for name, lower in lowers.items()]
    reports = []

    def progress(result, done, total):
        print(f"{result.run.name}: {done}/{total} in {result.seconds:.2f} s")
        reports.append((result.run.name, done, total))

    results = ngspice.run_all(kit, runs, tmp_path, workers=2, progress=progress)
    assert list(results) == list(lowers)
    assert sorted(name for name, _, _ in reports) == sorted(lowers)
    assert [(done, total) for _, done, total in reports] == [(1, 3), (2, 3), (3, 3)]
    assert [results[name].figures["ratio"] for name in lowers] == pytest.approx([0.5, 0.75, 0.9])
    assert len({result.folder for result in results.values()}) == 3
    assert ngspice.run_all(kit, [], tmp_path) == {}


BROKEN = ngspice.Run("broken", "broken.spice", "* Broken deck\nr1 a 0\n.end\n")
GOOD = ("good_a", "good_b", "good_c")


def check_first_failure_stops(kit, root):
    """Run a broken deck and then three good ones on one worker, and check that none of the good ones ran."""
    runs = [BROKEN] + [divider_run(name) for name in GOOD]
    reported = []
    with pytest.raises(ngspice.RunError) as error:
        ngspice.run_all(kit, runs, root, workers=1, progress=lambda result, *_: reported.append(result.run.name))
    made = sorted(path.name for path in root.iterdir() if path.is_dir())
    print(f"first failure: {error.value}; folders made {made}; reported {reported}")
    assert error.value.folder == root / "broken"
    assert str(error.value).startswith(f"{root / 'broken'}: ngspice exited with 1")
    assert not (root / GOOD[-1]).exists(), f"the last run {GOOD[-1]} ran after {BROKEN.name} had failed"
    assert made == ["broken"]
    assert reported == []


def test_the_first_failure_stops_the_pool(kit, tmp_path):
    check_first_failure_stops(kit, tmp_path)


def run_every_deck_then_raise(kit, runs, root, workers=None, progress=ngspice.say):
    """run_all with the planted fault: every deck runs and the first failure is raised only at the end."""
    results, failures = {}, []
    for run in runs:
        try:
            results[run.name] = ngspice.execute(kit, run, root)
        except ngspice.RunError as error:
            failures.append(error)
            continue
        if progress is not None:
            progress(results[run.name], len(results), len(runs))
    if failures:
        raise failures[0]
    return results


def test_a_pool_that_runs_every_deck_before_raising_fails_the_check(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_all", run_every_deck_then_raise)
    with pytest.raises(AssertionError, match="the last run good_c ran after broken had failed") as error:
        check_first_failure_stops(kit, tmp_path)
    print(f"planted fault caught: {str(error.value).splitlines()[0]}")


def test_a_pool_that_submits_every_deck_at_once_fails_the_check(kit, tmp_path, monkeypatch):
    """Hand every run to the pool at once, as run_all once did, and check that the pool's own queue runs them."""
    monkeypatch.setattr(ngspice, "islice", lambda runs, count: runs)
    with pytest.raises(AssertionError) as error:
        check_first_failure_stops(kit, tmp_path)
    print(f"planted fault caught: {str(error.value).splitlines()[0]}")


def test_a_failure_after_good_runs_still_fails_the_pool(kit, tmp_path):
    runs = [divider_run("good"), BROKEN]
    reported = []
    with pytest.raises(ngspice.RunError, match="broken: ngspice exited with 1") as error:
        ngspice.run_all(kit, runs, tmp_path, workers=1, progress=lambda result, *_: reported.append(result.run.name))
    print(f"broken last: {error.value}; reported {reported}")
    assert error.value.folder == tmp_path / "broken"
    assert reported == ["good"]


def test_two_runs_in_one_folder_fail(kit, tmp_path):
    with pytest.raises(ngspice.RunError, match="divider: two runs share this folder") as error:
        ngspice.run_all(kit, [divider_run(), divider_run(lower="9k")], tmp_path)
    print(error.value)
    assert not (tmp_path / "divider").exists()


@pytest.mark.parametrize("root, name, message", [
    (ROOT / "tests", "divider", "run folders lie outside the repository or under build/"),
    (ROOT, "src", "run folders lie outside the repository or under build/"),
    (None, "a/b", "a run name must be one folder name"),
    (None, "..", "a run name must be one folder name"),
])
def test_a_run_folder_in_the_wrong_place_fails(kit, tmp_path, root, name, message):
    with pytest.raises(ngspice.RunError, match=message) as error:
        ngspice.execute(kit, divider_run(name), root or tmp_path)
    print(error.value)
    assert not (ROOT / "tests" / "divider").exists()


# Kits

def test_an_unknown_kit_never_reaches_the_run_layer(monkeypatch, capsys):
    def refuse(*arguments, **keywords):
        raise AssertionError("the run layer was reached")

    monkeypatch.setattr(ngspice, "run_all", refuse)
    monkeypatch.setattr(ngspice, "execute", refuse)
    with pytest.raises(DesignError, match="unknown kit 'nokit'") as error:
        kits.load("nokit")
    print(error.value)
    assert main(["lut", "--kit", "nokit", "--out", str(ROOT / "build" / "tests" / "nokit")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (ROOT / "build" / "tests" / "nokit").exists()


def test_the_table_build_goes_through_the_run_layer(tmp_path, monkeypatch):
    """lut.build hands its batches to run_all, with the count of workers it was given."""
    kit = kits.load("sg13g2")
    grid = lut.load_grid(kit, ROOT / "tests" / "cases" / "lut" / "point_sg13g2.toml")
    calls = []
    real = ngspice.run_all

    def spy(kit, runs, root, workers=None, progress=ngspice.say):
        runs = list(runs)
        calls.append(([run.name for run in runs], root, workers))
        return real(kit, runs, root, workers, progress)

    monkeypatch.setattr(ngspice, "run_all", spy)
    written, _, _ = lut.build(kit, grid, tmp_path, workers=1, command="tests")
    print(f"run_all calls: {calls}")
    assert calls == [(["sg13_hv_nmos_tt_t27"], tmp_path / "runs", 1)]
    assert [path.name for path in written] == ["sg13_hv_nmos_tt_t27.npz"]
    assert not list((tmp_path / "runs" / "sg13_hv_nmos_tt_t27").glob("*.raw"))
