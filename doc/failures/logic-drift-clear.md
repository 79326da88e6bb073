# Drift flag lost to its own clearing write

In ``sevtile_ctrl`` the drift flags were cleared after they were set in the same clocked block, so a write of 1 to DRIFT_HI or DRIFT_LO that landed on the edge where the filter set the flag cleared it again. The filter holds its count while the comparator stays high, so the flag did not return, and a drift that began as software cleared an earlier one was never reported. CAL_FAIL and LOST already kept a set that met a clear. The logic bench's drift_gating case, with the clearing write placed on the edge where the flag sets, read STATUS 0x01 for both flags.

The clearing write is now applied ahead of the set, so the set wins, as it does for the other sticky flags. The same case now reads each flag set.
