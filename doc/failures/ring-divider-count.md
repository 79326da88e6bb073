# Divider check counts a clock edge twice where FB lands on it

## Cause

The crossing run of the ring bench at ff, 1.71 V, 125 C with low passives (scripts/crossings.py --crossing ff_hot --bench ring, commit 9fbd046, schematic) printed divider_headroom 1: one of the three judged periods at N = 8 held 7 clock edges. Its FB periods were 3485.3 to 3485.5 ps, eight clock periods of 435.70 to 435.79 ps, so the divider divided. At that crossing the delay from a CLK edge to the FB edge that it makes is almost exactly one clock period, and each FB edge fell 0.09 to 2.0 ps after one CLK edge or 0.5 to 1.3 ps before the next one, moving by about 0.4 ps a period. The check counted the clock edges that lay between two FB edges, so when one FB edge lay just after a clock edge and the next lay just before one, that period held only 7 of them.

## Fix

measure.division_errors now takes each judged FB period over the mean clock period inside it and rounds the ratio, and it still counts as an error a period with fewer than two clock edges or with a clock edge count more than one away from the ratio (a clock that stopped or ran in bursts), and every missing period. A swallowed clock period (7 then 9 at N = 8) still reads two errors, and a divider that stops still reads its missing periods. Tests in tests/test_measure.py: divided edges 0.1 ps either side of a clock edge read no error at N = 8 and 15, a swallowed and an extra period read two errors, and a clock gap inside the judged periods reads three.

## Status

The same point file (divide by 8, band 0 at 1.35 V) reads 0 wrong periods with the new count. The crossings were run again with it (doc/crossings.rst).
