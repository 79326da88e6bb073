# Power deck judged short at ff

## Cause

The power deck is given its stop time at four digits, as every parameter of the loop decks is. Its check that the run reached the end compared the last time point with the unrounded stop time, so where the rounding went down (ff, stop 463.14 ns written as 463.1 ns) a complete run was judged to have stopped early, and the whole loop bench would have failed at that corner.

## Fix

The stop time is rounded as it is written before the deck runs, and the check compares with that. A unit test runs the deck's reader at three feedback times, two of which round down. The power deck then ran at ff from the lock point of the clean-clone run (scratch driver, 165 s), and its blocks add to 3.826 mW against that run's 3.825 mW.
