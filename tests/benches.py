"""Bench runs shared by the tests."""

from sahel_gmid import ngspice


def run_benches(kit, runs, folder):
    """Run every bench into folder through the run layer, printing each as it ends."""
    print(f"running {len(runs)} benches into {folder}")
    return ngspice.run_all(kit, runs, folder, None,
                           lambda result, done, total: print(f"{result.run.name} ran in {result.seconds:.1f} s "
                                                             f"({done} of {total})", flush=True))
