# ------------------------------------------------------------------------------------------------
# vectors.py   checks on the sampled vectors of a record
# ------------------------------------------------------------------------------------------------

import numpy as np


def checked(name, x, n=None, error=ValueError):
    """x as a finite float vector of at least two points (n points, if given); else raises error."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{name} is not a numeric vector") from None
    if x.ndim != 1 or len(x) < 2:
        raise error(f"{name} must be a vector of at least two points")
    if n is not None and len(x) != n:
        raise error(f"{name} has {len(x)} points, the time vector {n}")
    if not np.all(np.isfinite(x)):
        raise error(f"{name} holds a value that is not a finite number")
    return x
