# ------------------------------------------------------------------------------------------------
# __init__.py   ARGIC production software package
# ------------------------------------------------------------------------------------------------
"""THD extraction, the offset-trim search and an ngspice session, on numpy and the standard library."""

from .thd import harmonics
from .trim import DeviceError, TrimDevice, TrimError, TrimResult, search
from .ngspice import NgspiceSession, SimError, SpiceTrimDevice

__all__ = ["harmonics", "DeviceError", "TrimDevice", "TrimError", "TrimResult", "search",
           "NgspiceSession", "SimError", "SpiceTrimDevice"]
