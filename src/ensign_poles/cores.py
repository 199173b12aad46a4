"""Core count"""

from __future__ import annotations

import os


class CoresError(ValueError):
    """A JOBS value that is not a whole number of cores."""


def core_count() -> int:
    """The ngspice runs to start at once: JOBS from the environment, else the cores of this process's affinity."""
    given = os.environ.get("JOBS", "").strip()
    if given:
        try:
            count = int(given)
        except ValueError:
            raise CoresError(f"JOBS={given!r} is not a whole number of cores") from None
        if count < 1:
            raise CoresError(f"JOBS={given!r} must be at least 1")
        return count

    # the affinity, because os.cpu_count() counts the machine's cores, not the ones this process may use
    return max(1, len(os.sched_getaffinity(0)))
