Design review
=============

The plan was reviewed before design work against the requirements alone. Each case below was worked through by hand, with the kit's model files and Liberty tables, and its fix was taken into the design. No limit was eased. A second reading of the plan added R1 to R4, which all concern the control logic that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - A counter clocked by REF sees only the beat between FB and REF, so a band 8 % fast and one 8 % slow read alike, and a target of N x W edges sends every search to band 0 and CAL_FAIL.
     - high
     - FB clocks its own counter, whose gate is synchronised into the FB domain. The count is read back after a fixed number of REF cycles, so a dead ring reads 0. The target is W = 64 and the nearer of the two bracketing bands is kept.
     - The logic bench, not built yet (listed as ``logic`` in signoff/pending).
   * - DR2
     - LOCK checked frequency only, so a loop 4 % off or pinned after a ramp read as locked, and LOCK and CAL_FAIL could be high together.
     - high
     - LOCK needs PFD_EN high, PRESET low and CAL_FAIL clear. REF and FB counts run on while the loop is closed, and LOCK rises after their difference stays within one edge for 64 cycles and drops at two.
     - The logic bench, not built yet.
   * - DR3
     - REF arrives with a 100 ps edge through 50 ohm and FB with a sharper TSPC edge, so the input inverters alone skew the PFD by 5 to 18 ps. The kit flip-flop's own reset delay is longer than the first tau_reset budget.
     - high
     - REF and FB enter identical input stages, and the divider's PFD buffer gives FB an edge like REF's. Skew plus pump charge is budgeted at 3 ps, and tau_reset at 0.3 to 0.6 ns with the flip-flop included.
     - Rows ``pfd_skew`` and ``tau_reset`` (bench ``pfd``) and ``pump_charge_045``, ``pump_charge_090``, ``pump_charge_135`` (bench ``charge``) at tt, ss and ff. Rows ``static_phase_error`` and ``phase_error_agreement`` of bench ``loop``.
   * - DR4
     - One transistor deck that settles from cold and then takes a phase step runs 30 to 61 minutes at ss, and a time-out fails every loop row of that corner.
     - high
     - The lock deck starts from the preset band and voltages with 1 ns of phase error, one ngspice thread a deck. The specification's two-run form stands by for a corner that would exceed 30 minutes.
     - Bench ``loop`` prints its simulated time and CPU seconds. Row ``loop_cpu`` holds the CPU time under 1800 s at every corner and a goal records it.
   * - DR5
     - The preset tied only VCTRL, so C1 started at 0 V pulled VCTRL 0.1 to 0.17 V low for the first trials of the band search.
     - high
     - PRESET ties both VCTRL and the R1-C1 node to VMID. The sequencer waits a fixed count that covers the settling at ss.
     - Row ``preset_settling`` (bench ``filter``, from C1 and VCTRL at 0 V) at tt, ss and ff. The cold-start case of the logic bench is not built yet.
   * - DR6
     - A ladder at 0.694 VDD put VHI 37.5 mV below 1.35 V at 1.89 V, leaving no room for hysteresis and offset.
     - medium
     - Taps at 0.32, 0.50 and 0.68 of VDD, hysteresis plus offset at most 20 mV, band coverage checked at the supply-scaled VMID.
     - Row ``window_margin`` (bench ``window``) at every corner at -40 and 125 C.
   * - DR7
     - res_high_po moves R1 by x1.21 at ss 125 C and x0.83 at ff -40 C. With I_CP from a plain constant-gm reference the bandwidth leaves its budget.
     - medium
     - I_CP is set through a res_high_po resistor like R1, so I_CP R1 stays flat. The filter is sized from the ring gain that the ring bench measures.
     - Stretch row ``icp_r1`` (bench ``bias``) prints I_CP R1 at tt, ss and ff. The model's bandwidth and phase margin rows are not built yet.
   * - R1
     - A failed search sets the sticky CAL_FAIL. A later START at another ratio succeeds, but LOCK stays low because CAL_FAIL was never cleared, and STATUS still reports the old failure.
     - high
     - CAL_FAIL is cleared when START is accepted, so it reports the present calibration and LOCK follows the present run.
     - Logic bench case with a failed calibration followed by a successful START without a write to STATUS. Not built yet (``logic-cal-fail-restart`` in signoff/pending).
   * - R2
     - A RATIO write while locked reaches P at once. FB slows to 33 MHz, the pump drives VCTRL up by about 0.22 V, and CLK runs about 35 % fast while LOCK is still high.
     - high
     - RATIO is copied into an active ratio that drives P only when START is accepted, after LOCK and PFD_EN are low.
     - Logic bench cases with a delayed START and with a RATIO write while BUSY. Not built yet (``logic-active-ratio``).
   * - R3
     - After a slip of two cycles the edge counts keep their difference, so LOCK never returns on a relocked loop. A difference of one from sampling near coincident edges can later read two on a sound loop.
     - medium
     - A slip re-zeroes the difference, and LOCK is asserted again only after the difference has stayed within one edge for 1024 cycles, so a steady frequency error is still caught.
     - Logic bench case with a two-cycle slip and relock. Not built yet (``logic-slip-rezero``).
   * - R4
     - At every cold start VCTRL sits below VLO until PRESET, so LO sets the sticky DRIFT_LO before the loop ever closes, and the flags can also set while the comparators are unbiased.
     - medium
     - HI and LO set the drift flags only while LOCK is high, and their filters are held in reset otherwise.
     - Logic bench cold-start case with LO high until the preset. Not built yet (``logic-drift-gating``).
