"""pllmeas: figures of the PLL loop bench from ngspice wrdata waveforms.

wave   read_wrdata: the `wrdata` text file (wr_singlescale, wr_vecnames) as name -> array
edges  crossings: threshold crossing times by linear interpolation
lock   edge_errors, judge: reference-to-feedback edge error and the lock definition
spur   spur_dbc: reference sidebands of the output clock in dBc
power  avg_power_w: mean supply power over a window

Plain numpy; every function checks its inputs and raises rather than return a wrong figure.
"""
from .wave import WaveError, read_wrdata
from .edges import crossings
from .lock import LockResult, edge_errors, judge, mean_period
from .spur import SpurResult, spur_dbc
from .power import avg_power_w

__all__ = [
    "WaveError", "read_wrdata", "crossings", "LockResult", "edge_errors", "judge", "mean_period",
    "SpurResult", "spur_dbc", "avg_power_w",
]
