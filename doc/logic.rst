Control logic
=============

The control logic (``sevtile_ctrl``) is clocked by REF and is not built yet. It will hold the registers, the start-up sequencer, the band search, the lock detector and the drift flags. The rules below are binding on it, and each has a case in the logic bench.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
   * - 0
     - CTRL
     - EN (bit 0), START (bit 1, self-clearing)
   * - 1
     - RATIO
     - N (bits 3:0). A write outside 8 to 15 is refused, leaves N unchanged and sets ERR.
   * - 2
     - STATUS
     - LOCK, BUSY, CAL_FAIL, DRIFT_HI, DRIFT_LO, ERR. CAL_FAIL, DRIFT_HI, DRIFT_LO and ERR are sticky and cleared by writing 1. An accepted START clears CAL_FAIL too.
   * - 3
     - BAND
     - band in use (read only)

Rules
-----

- RATIO is copied into an active ratio when START is accepted, and only the active ratio drives P[2:0]. The copy is made after LOCK and PFD_EN are low, so a RATIO write never reaches the divider of a closed loop, and a search never mixes two ratios.
- Accepting START clears CAL_FAIL. CAL_FAIL then reports the present calibration, and LOCK, which needs CAL_FAIL clear, follows the present run.
- The REF and FB edge counts run on while the loop is closed. LOCK is asserted after their difference has stayed within one edge for 64 reference cycles after the settling count, and drops when it reaches two. A drop re-zeroes the difference, and LOCK is asserted again only after the difference has then stayed within one edge for 1024 reference cycles.
- HI and LO are synchronised and filtered over several reference cycles, and set DRIFT_HI and DRIFT_LO only while LOCK is high. Their filters are held in reset while LOCK is low, so a cold start or a recalibration sets no flag.
