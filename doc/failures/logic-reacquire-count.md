# Reacquisition one cycle early

In the first cut of ``sevtile_ctrl`` the count of cycles without LOCK was incremented in the cycle in which LOCK fell, so it already read one at the drop. With FB held 1 % off target, the logic bench (cases fb_minus_1 and fb_plus_1) saw PRESET rise 2047 cycles after LOCK fell, against the 2048 of REACQUIRE.

The count is now cleared in every cycle that starts with LOCK high, the drop cycle included. Both cases now read 2048 cycles.
