"""ARGIC production software: THD extraction, the offset-trim search and an ngspice session.

thd      harmonics() of a coherent record of held samples (no window).
trim     search() over a TrimDevice: the six-bit sign search with its end checks (R4, R10).
ngspice  NgspiceSession (one ngspice process per mismatch sample) and SpiceTrimDevice.

Only numpy and the standard library are used.
"""

from .thd import harmonics
from .trim import DeviceError, TrimDevice, TrimError, TrimResult, search
from .ngspice import NgspiceSession, SimError, SpiceTrimDevice

__all__ = ["harmonics", "DeviceError", "TrimDevice", "TrimError", "TrimResult", "search",
           "NgspiceSession", "SimError", "SpiceTrimDevice"]
