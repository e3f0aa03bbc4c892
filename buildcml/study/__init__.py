# ---------------------------------------------------------------------------
# __init__.py                 gate-delay estimates and CMOS context rings
# ---------------------------------------------------------------------------

import math

from buildcml.errors import BuildError

# A second opinion must land within this share of the figure it checks,
# which is tight enough to catch a factor of 2 either way.
AGREEMENT = 0.25


class StudyError(BuildError):
    pass


def gap(value, reference):
    """Signed gap of value from reference, as a share of reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise StudyError(f"cannot compare {value!r} with {reference!r}")
    return (value - reference) / abs(reference)


def require_agreement(name, value, reference, limit=AGREEMENT):
    share = gap(value, reference)
    if abs(share) > limit:
        raise StudyError(f"{name}: second opinion {value:.4g} against {reference:.4g}, "
                         f"a gap of {share:+.1%}, outside {limit:.0%}")
    return share
