"""Bench runs shared by the tests."""

import shutil

from sahel_gmid import ngspice


def run_benches(kit, runs, folder):
    """Run every bench into folder through the run layer, printing each as it ends."""
    print(f"running {len(runs)} benches into {folder}")
    return ngspice.run_all(kit, runs, folder, None,
                           lambda result, done, total: print(f"{result.run.name} ran in {result.seconds:.1f} s "
                                                             f"({done} of {total})", flush=True))


def cut_copy(source, folder, share=1.0):
    """A copy of a run folder whose log keeps only that share of the lines before its end marker."""
    shutil.copytree(source, folder)
    log = folder / ngspice.LOG
    lines = log.read_text().splitlines(keepends=True)
    end = next(index for index, line in enumerate(lines) if line.strip() == ngspice.END_MARKER)
    log.write_text("".join(lines[:int(end * share)]))
    return folder
