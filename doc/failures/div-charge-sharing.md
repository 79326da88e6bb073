# div23 end-of-cycle flip-flop captured a false one

## Cause

In the first draft of the div23 cell, the clocked PMOS of each TSPC first stage was placed at the supply end of the pull-up stack. With CK high, the stack's inner node stayed charged to VDD. When q rose after the clock edge, the q_b device turned on and shared that charge with the precharged-low first-stage node, which rose to about 0.94 V. The evaluate stage then discharged, and the modulus output stayed high. The chain divided by 2 and 4 instead of 15 and 8 at tt.

## Fix

The clocked PMOS now sits next to the first-stage output node in both flip-flops, so the inner stack nodes are cut off from it while CK is high. The divider bench then reads 8 and 15 at every corner.
