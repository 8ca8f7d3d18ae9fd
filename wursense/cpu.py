"""CPU seconds of a bench run, written beside its logs for the CI run's report."""
import os
import resource


def record(folder=None):
    """Writes the CPU seconds of this process and its finished children to cpu_seconds.txt."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{seconds:.2f}\n")
