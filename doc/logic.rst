Control logic
=============

``sevtile_ctrl`` (rtl/sevtile_ctrl.sv) is the control logic of the PLL. It is clocked by REF, holds the register block, runs the start-up sequence and the band search, and watches lock and drift. Every register and output is reset asynchronously by ``rst_n``, so all outputs are known from the moment reset is asserted, before REF has run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - description
   * - ``refclk``
     - in
     - REF, 62.5 MHz, the clock of all registers but the FB counters
   * - ``rst_n``
     - in
     - reset, active low, asserted at any time and released after a rising REF edge like a bus input
   * - ``addr[1:0]``, ``write``, ``wdata[7:0]``
     - in
     - register bus, sampled on the rising REF edge
   * - ``rdata[7:0]``
     - out
     - register at ``addr``, registered, so it appears one cycle after the address
   * - ``fb``
     - in
     - divider output, a narrow pulse at f_VCO / N, asynchronous to REF
   * - ``hi``, ``lo``
     - in
     - window comparators, asynchronous
   * - ``en``
     - out
     - bias, LDO and ring on
   * - ``pfd_en``
     - out
     - PFD released, so the pump acts
   * - ``preset``
     - out
     - VCTRL and the R1-C1 node tied to VMID
   * - ``band[3:0]``
     - out
     - band code, 0 is the fastest band
   * - ``p[2:0]``
     - out
     - N - 8 of the active ratio
   * - ``lock``
     - out
     - the LOCK bit of STATUS

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - reset
     - access
   * - 0
     - CTRL
     - EN (0), START (1)
     - 0
     - EN read and write. START reads 0 and is accepted only in a write that also sets EN. A write with EN clear turns the PLL off. A write of EN alone while EN is set changes nothing.
   * - 1
     - RATIO
     - N (3:0)
     - 8
     - A write of a byte outside 8 to 15 is refused, leaves N unchanged and sets ERR. N reads back as written, and reaches P[2:0] only at the next START.
   * - 2
     - STATUS
     - LOCK (0), BUSY (1), CAL_FAIL (2), DRIFT_HI (3), DRIFT_LO (4), LOST (5), ERR (6)
     - 0
     - LOCK and BUSY read only. The other five are sticky and cleared by writing 1. An accepted START clears CAL_FAIL.
   * - 3
     - BAND
     - band (3:0)
     - 8
     - read only, the band in use

BUSY is high from an accepted START, or from a reacquisition, until LOCK rises, the calibration fails or EN is cleared. Writes to the read-only bits and to BAND are ignored. A sticky flag that is set in the same cycle as a write that clears it stays set.

Sequences
---------

Start-up begins with a write of EN and START. EN rises at once and the sequencer waits BIAS_WAIT cycles for the bias, LDO and ring. A write of EN alone powers the PLL up and waits for START, and a START written during the bias wait is kept until the wait ends. PRESET is high and PFD_EN low from reset until the loop is closed, so VCTRL and C1 sit at VMID during the waits and the search. When START is accepted, LOCK and PFD_EN fall in that cycle, BUSY rises and CAL_FAIL is cleared. This holds at any point of a sequence, so a START during a search, during settling or while locked restarts the preset at once. RATIO is copied into the active ratio in the first cycle of the preset wait, which is one cycle after START unless the bias wait is still running. Only the active ratio drives P[2:0], so a write of RATIO while the loop runs, during a search or before a reacquisition changes nothing until the next START. The sequencer then waits PRESET_WAIT cycles and starts the band search. BAND keeps its last value through the preset wait.

A write with EN clear stops the sequence in that cycle, wherever it is. EN, PFD_EN, LOCK and BUSY fall and PRESET rises. BAND, P[2:0] and the sticky flags keep their values, and LOST is not set, because the loss of lock was asked for. The next write that sets EN waits BIAS_WAIT cycles again. A START also drops LOCK without setting LOST.

The band search is binary, most significant bit first, starting at band 8. Each trial sets the band, clears the FB counter for TRIAL_SETTLE cycles, opens its gate for WINDOW cycles and reads the count READBACK cycles after the gate closes. The counter is clocked by FB. Its gate passes through a two-flop synchroniser clocked by FB, and it is cleared asynchronously from the REF domain, so a ring that does not run reads zero and the search still ends. The count saturates at 511 and is kept in Gray code. It is frozen by the time it is read for any ring faster than 2/3 of the target, so it is read without a synchroniser. A count above the target WINDOW means the band is too fast, and the bit is kept. Where every trial was slow, a fifth trial runs at band 0. The last fast and last slow trials bracket the target, and the band whose count is nearer to WINDOW is chosen, the faster one on a tie.

Calibration fails when the chosen count is more than CAL_TOLERANCE away from WINDOW. CAL_FAIL is then set, the best band is kept on BAND, PRESET stays high and PFD_EN low, and BUSY falls. Otherwise PRESET falls and PFD_EN rises in the cycle after the last trial.

The lock detector starts SETTLE cycles after PFD_EN rises. FB edges are counted by a 3-bit Gray counter clocked by FB and brought into the REF domain through two flops. Every cycle the difference between REF and FB edges is updated. LOCK rises when the difference has stayed within one edge for LOCK_CYCLES cycles. The sequence from START to LOCK therefore takes PRESET_WAIT + 4 trials of 69 cycles + 1 + SETTLE + LOCK_CYCLES = 493 cycles after the cycle in which START is accepted (7.9 us), and 69 cycles more when band 0 is tried.

When the difference reaches two, it is re-zeroed. If LOCK was high, LOCK falls and LOST is set. LOCK then returns only after the difference has stayed within one edge for RELOCK_CYCLES cycles, so a loop that slipped and recovered keeps its band, while a steady frequency error e is caught within about 2 / e cycles. Two conditions make the sequencer reacquire by itself with the active ratio, rerunning the preset, the search and the acquisition:

- LOCK not high for REACQUIRE cycles after the loop was closed or after LOCK fell.
- No FB edge for FB_TIMEOUT cycles while the loop is closed. A stopped FB first drops LOCK through the edge difference, so LOST is set.

Note that LOCK falls five cycles after the last FB edge of a stopped divider (two missing edges, two synchroniser cycles and the output register), and PRESET rises one cycle later.

HI and LO pass through two-flop synchronisers. Each sets its sticky flag, DRIFT_HI or DRIFT_LO, after DRIFT_FILTER consecutive high samples, and only while LOCK is high. Both filters are held cleared while LOCK is low, so a cold start, a search or a recalibration sets no flag. The band is never changed while locked.

Constants
---------

The constants are parameters of ``sevtile_ctrl`` and are counted in reference cycles of 16 ns. The model's stepper (``sevtile.model``) uses the same values.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - use
   * - BIAS_WAIT
     - 64
     - from EN to the first preset cycle
   * - PRESET_WAIT
     - 24
     - PRESET high before the first trial, five preset time constants at ss
   * - TRIAL_SETTLE
     - 2
     - band set and counter cleared before the gate opens
   * - WINDOW
     - 64
     - gate of one trial, and the target count
   * - READBACK
     - 3
     - from the gate closing to the count being read
   * - CAL_TOLERANCE
     - 8
     - largest distance of the chosen count from WINDOW
   * - SETTLE
     - 128
     - from PFD_EN to the start of the lock detector
   * - LOCK_CYCLES
     - 64
     - difference within one edge before LOCK rises
   * - RELOCK_CYCLES
     - 1024
     - difference within one edge before LOCK returns after a drop
   * - REACQUIRE
     - 2048
     - LOCK low for this long starts a reacquisition
   * - FB_TIMEOUT
     - 4
     - cycles without an FB edge that count as a stopped FB
   * - DRIFT_FILTER
     - 8
     - consecutive HI or LO samples that set a drift flag

Implementation
--------------

``make flow`` (flow/run.sh, with flow/config.mk and flow/sevtile_ctrl.sdc) takes the RTL through the stock OpenROAD flow on sky130hd, reading the SystemVerilog through Yosys's slang front end, and bench ``flow`` of the sign-off configuration runs the same script. The flow works in build/flow, or in the bench's own folder under sign-off. The flow repairs and reports timing at two corners, and a 5 % derate (0.95 early, 1.05 late) applies to both.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - reason
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
     - 110 mV below the 1.71 V floor. At 1.60 V the ss cells are slower at -40 C than at 100 C, and the kit has no 125 C view.
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - above 1.89 V and at the cold end, the fastest view

The constraints follow the clocks and crossings of the RTL. The clock uncertainty is 0.1 ns on both clocks.

.. list-table::
   :header-rows: 1

   * - paths
     - constraint
     - reason
   * - REF (``refclk``)
     - 16 ns
     - 62.5 MHz reference
   * - FB (``fb``)
     - 3.1 ns
     - Band 0 at VMID runs at 2336.8 MHz at ff and -40 C (ring bench, clean-clone sign-off run), so FB reaches 292.1 MHz at N = 8 during the search. 3.1 ns is 10 % faster.
   * - ``rst_n``, ``addr``, ``write``, ``wdata``
     - input delay 3.2 ns against REF, driven by a buf_2
     - a fifth of the period for the tile's register master
   * - ``rdata``, ``lock``, ``en``, ``pfd_en``, ``preset``, ``band``, ``p``
     - output delay 3.2 ns against REF, 10 fF
     - the same budget for the register master and the analog controls
   * - ``hi``, ``lo`` into ``hi_sync[0]``, ``lo_sync[0]``
     - input delay 0 against REF, no hold check
     - asynchronous comparator outputs into two-flop synchronisers
   * - FB edge count (``fb_gray``) into ``fb_gray_meta``
     - 3.1 ns without clock latency, no hold check
     - Gray bus into a two-flop synchroniser. Its bits must arrive within one FB period of each other, so that every sample is one of two neighbouring counts.
   * - trial count (``trial_gray``) into REF
     - 16 ns without clock latency, no hold check
     - read READBACK cycles after the gate closes, when it is frozen
   * - ``gate`` into ``gate_fb[0]``
     - 3.1 ns without clock latency, no hold check
     - two-flop synchroniser in FB
   * - ``trial_clear`` into the clears of the FB counter
     - 16 ns without clock latency, no removal check
     - released one REF cycle before the gate opens, while every FB register holds its clear value
   * - ``rst_n`` into the FB edge counter
     - 16 ns without clock latency, no removal check
     - The counter leaves reset at any phase of FB, and the lock detector reads only differences of its count, from SETTLE cycles after the loop is closed.

The band search's counter is built for FB's 3.1 ns at the slow corner. It runs in three groups of three bits, with registered flags for each lower group at 7 and for the whole count at 511, so that a carry passes at most one group in a cycle. Each Gray bit toggles where the carry stops. The counter counts exactly as a plain 9-bit binary counter with its Gray image does.

Bench ``flow`` prints the violations left after detailed routing (``route_violations``, the router's count, which its DRC report must list) and the worst setup and hold slack at each corner (``setup_slack_slow_ns``, ``hold_slack_slow_ns``, ``setup_slack_fast_ns``, ``hold_slack_fast_ns``), read by ``sevtile.flow`` from the summary that flow/corner_slack.tcl writes after the flow's final report, on the extracted parasitics of the routed block. The least slack over the two corners must equal the flow's own final metric. A report that is missing or not in its form stops the bench with no figure. It also prints the cell count and the areas.

Testbench
---------

The logic bench (``python3 -m sevtile.logic_bench``, bench ``logic`` of the sign-off configuration) runs the RTL in Icarus Verilog through cocotb. Each REF cycle the bench reads EN, PFD_EN, PRESET, BAND and P, steps the model's ``Plant`` by one cycle with the parameters of tests/cases/model_tt.json at 27 C, and drives every FB edge of that cycle as a 1 ns pulse at its own time inside the period. HI and LO come from the model's VCTRL against the window. Some cases replace FB by a source of their own or force HI and LO, as listed below. The bench prints every check of every case and ends with ``failures`` (failed checks) and ``unknown_outputs`` (output bits seen as X or Z), which the rows logic_bench and logic_reset hold at zero. It exits non-zero only when the simulation cannot run or a case leaves no record. A listed miss is printed and counted but does not gate.

.. list-table::
   :header-rows: 1

   * - case
     - stimulus
     - checks
   * - reset_outputs
     - reset with every other input unknown, four REF cycles in reset, then a start-up
     - no output X or Z at any sample, reset values of EN, PFD_EN, PRESET and LOCK
   * - startup_n15, startup_n8
     - RATIO then EN and START from reset
     - search starts 88 cycles after EN, loop open until then, band among the nearest to the target, LOCK exactly 192 cycles after PFD_EN, P = N - 8, LOCK held for 300 cycles with no other flag
   * - cold_start
     - the model's VCTRL and C1 at 0 V
     - same band as a start from VMID
   * - ratio_change
     - lock at 15, RATIO 8 and START
     - relock within 1000 cycles (time printed), band among the nearest, P changes only after PFD_EN and LOCK are low
   * - calibration_fails
     - every band of the model slowed, so that band 0 at VMID counts 0.8 of the lowest count that calibration accepts
     - CAL_FAIL, the model's search fails too, the model's best band kept, loop never closed, BUSY low
   * - stuck_fb
     - no FB edge at all
     - CAL_FAIL in bounded time, every trial reads zero
   * - fb_minus_6, fb_minus_1, fb_on_target, fb_plus_1, fb_plus_6
     - FB from its own source at f_ref (1 + d), d = -6, -1, 0, +1, +6 %, random start phase with a fixed seed
     - every count within one of 64 (1 + d). LOCK held at 0 %. At 1 % LOCK falls within 2 / e cycles with LOST, and reacquisition starts REACQUIRE cycles after the drop. At 6 % LOCK never rises.
   * - held_off_2_5
     - after lock at N = 15, every band slowed over a ramp of 2048 cycles until VCTRL at the top of its range leaves the ring 2.5 % slow
     - FB 2.5 % slow with VCTRL at the top over the last 1024 cycles, LOCK held until the top is reached, DRIFT_HI set on the way up, then LOCK low with LOST until reacquisition starts REACQUIRE cycles after the drop
   * - fb_stops_after_lock
     - FB held off after lock until PRESET rises, as a divider that stops above its limit
     - LOCK falls within 5 cycles, reacquisition within FB_TIMEOUT + 3 cycles, relock by itself, LOST set
   * - start_clears_cal_fail
     - a failed calibration with FB stuck, then FB back and START at N = 12 with no write to STATUS
     - CAL_FAIL clear after START, LOCK follows
   * - active_ratio
     - RATIO written while locked, START 300 cycles later, RATIO written again during the search
     - P and LOCK unchanged by the first write, P follows START only with PFD_EN and LOCK low, the second write never reaches P
   * - power_off_and_on
     - EN cleared while locked, then EN alone and START 11 cycles later, inside the bias wait
     - EN, PFD_EN and LOCK low and PRESET high, BAND and P kept, neither LOST nor BUSY set, search 88 cycles after EN, relock
   * - ratio_refused
     - RATIO writes of 7, 0, 16 and 139
     - ERR set by each, cleared by writing 1, RATIO and P unchanged
   * - slip_rezeroes
     - two FB edges removed after lock
     - LOCK falls, returns exactly 1024 cycles later, LOST set, no reacquisition, band kept
   * - slip_every_four_windows
     - after lock at N = 15, one FB edge removed every 256 cycles (four lock windows)
     - LOCK falls within 2 / e = 512 cycles of the first slip, stays low with LOST set, and reacquisition starts REACQUIRE cycles after the drop
   * - drift_gating
     - LO high from reset to the search, HI high through the search, then pulses of 7 and 8 cycles after lock, then HI high through a new START
     - no flag while LOCK is low, none from 7 cycles, each flag from 8 cycles, both cleared by writing 1, each left set by a clearing write that lands on the edge where it sets

Wherever a band is checked, the band chosen by the RTL must be the nearer of the two bands that bracket the target, computed from the model's tuning curve at VMID, or either of them where their distances differ by less than two counts. Each count can be off by one edge depending on the phase of FB at the gate, so no counting search can resolve them. Agreement with the model's own search (``calibrate``) is printed as a listed miss where it differs, with the counts read by the RTL and those of the tuning curve.

The planted fault ``lock_count`` (tests/faults/lock_count.patch) makes LOCK rise one cycle late. The startup and slip cases catch it.

To run the bench alone:

.. code-block:: sh

   make setup
   build/venv/bin/python -m sevtile.logic_bench

Its work folder is $SIGNOFF_DIR, or build/logic when that is not set.
