# pfd skew from the reset gate

## Cause

The first draft of the pfd fed the reset NAND directly from the flip-flop Q outputs. When the second flip-flop fires, the NAND output switches during that Q edge, and its gate-drain coupling slows the second edge only. With identical REF and FB edges the bench read 4.2 ps of skew at tt, against an aim of 2 ps.

## Fix

Each Q output now drives its own kit inverter, and the reset gate is a NOR of the two inverted outputs. The coupling then lands on the inverter outputs, not on Q. The skew with identical edges fell to 0.1 ps at tt.
