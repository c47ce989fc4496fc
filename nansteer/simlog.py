import re

FAILURES = ("transient op", "no convergence", "singular matrix", "timestep too small", "source stepping failed",
            "mismatched xspice/co-simulator",     # d_cosim found no ports in its image, and only warns
            "failed to load simulation binary")     # d_cosim without its simulator library, a bare message
GENERAL = ("error", "fatal")     # also in harmless warnings, so a warning line is let through
COUNTS = {"iterations": "Total iterations", "time_points": "Transient timepoints"}


def failure(text):
    """The first line of a simulator log that reports a failure, or None.

    A failed operating point that ngspice replaces by a transient one comes as a warning, and fails too.
    """
    for line in text.lower().splitlines():
        words = FAILURES if "warning" in line else FAILURES + GENERAL
        if any(word in line for word in words):
            return line.strip()
    return None


def counts(text):
    """Newton iterations and transient time points of a run, from the last rusage lines of its log.

    ngspice keeps both counts over every analysis of one circuit, so the last lines hold the run's total.
    """
    found = {}
    for name, label in COUNTS.items():
        values = re.findall(rf"^{label} = (\d+)\s*$", text, flags=re.M)
        if not values:
            raise ValueError(f"simulator log has no '{label}' line; the deck must end with rusage")
        found[name] = int(values[-1])
    return found
