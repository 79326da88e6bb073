Design review
=============

The plan was reviewed before design work against the requirements alone. Each case of the first table was worked out from the kit's model files and Liberty tables, and its fix was taken into the design. A second reading of the plan added R1 to R4, which concern the control logic. No limit was eased.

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
     - Logic bench cases ``fb_minus_6``, ``fb_minus_1``, ``fb_on_target``, ``fb_plus_1``, ``fb_plus_6`` (count within one of W), ``calibration_fails`` and ``stuck_fb`` (CAL_FAIL in bounded time). Row ``logic_bench``.
   * - DR2
     - LOCK checked frequency only, so a loop 4 % off or pinned after a ramp read as locked, and LOCK and CAL_FAIL could be high together.
     - high
     - LOCK needs PFD_EN high, PRESET low and CAL_FAIL clear. REF and FB counts run on while the loop is closed, and LOCK rises after their difference stays within one edge for 64 cycles and drops at two.
     - Logic bench cases ``fb_minus_1`` and ``fb_plus_1`` (a loop held 1 % off, LOCK dropped), ``held_off_2_5`` (a loop pinned 2.5 % slow, LOCK dropped), ``slip_every_four_windows``, ``startup_n8`` and ``startup_n15`` (LOCK held on a settled loop). Row ``logic_bench``.
   * - DR3
     - REF arrives with a 100 ps edge through 50 ohm and FB with a sharper TSPC edge, so the input inverters alone skew the PFD by 5 to 18 ps. The kit flip-flop's own reset delay is longer than the first tau_reset budget.
     - high
     - REF and FB enter identical input stages, and the divider's PFD buffer gives FB an edge like REF's. Skew plus pump charge is budgeted at 3 ps, and tau_reset at 0.3 to 0.6 ns with the flip-flop included.
     - Rows ``pfd_skew`` and ``tau_reset`` (bench ``pfd``, loaded by the real pump) and ``pump_charge_045``, ``pump_charge_090``, ``pump_charge_135`` (bench ``charge``, driven by the real PFD) at tt, ss and ff. Rows ``static_phase_error`` and ``phase_error_agreement`` of bench ``loop``.
   * - DR4
     - One transistor deck that settles from cold and then takes a phase step runs 30 to 61 minutes at ss, and a time-out fails every loop row of that corner.
     - high
     - The loop deck starts from the model's lock point with 1 ns of phase error, one ngspice thread, and is judged after the model's own settling count. The phase step first followed in the same deck; since the ring's frequency error at the start point is measured and taken out before any deck runs, the step runs on its own deck beside the lock deck, started in lock from that corrected point, so the lock deck ends with its judged cycles (doc/failures/loop-step-start.md).
     - Row ``loop_points`` bounds the deck's accepted time points at every corner, and a goal records its CPU seconds. The lock rows at tt, ss and ff.
   * - DR5
     - The preset tied only VCTRL, so C1 started at 0 V pulled VCTRL 0.1 to 0.17 V low for the first trials of the band search.
     - high
     - PRESET ties both VCTRL and the R1-C1 node to VMID. The sequencer waits a fixed count that covers the settling at ss.
     - Row ``preset_settling`` (bench ``filter``, from C1 and VCTRL at 0 V) at tt, ss and ff. Logic bench case ``cold_start`` at N = 8 and 15 with C1 at 0 V, against the model's band.
   * - DR6
     - A ladder at 0.694 VDD put VHI 37.5 mV below 1.35 V at 1.89 V, leaving no room for hysteresis and offset.
     - medium
     - Taps at 0.32, 0.50 and 0.68 of VDD, hysteresis plus offset at most 20 mV, band coverage checked at the supply-scaled VMID.
     - Row ``window_margin`` (bench ``window``) at every corner at -40 and 125 C. Row ``band_centring`` (bench ``ring``) at VMID.
   * - DR7
     - res_high_po moves R1 by x1.21 at ss 125 C and x0.83 at ff -40 C. With I_CP from a plain constant-gm reference the bandwidth leaves its budget.
     - medium
     - I_CP is set through a res_high_po resistor like R1, so I_CP R1 stays flat. The filter is sized from the ring gain that the ring bench measures, through the model.
     - Stretch row ``icp_r1`` (bench ``bias``). Rows ``bandwidth_n8``, ``bandwidth_n15``, ``phase_margin_n8``, ``phase_margin_n15`` and ``ldo_pole`` of bench ``model`` at tt, ss and ff, from that corner's block benches.
   * - R1
     - A failed search sets the sticky CAL_FAIL. A later START at another ratio succeeds, but LOCK stays low because CAL_FAIL was never cleared, and STATUS still reports the old failure.
     - high
     - CAL_FAIL is cleared when START is accepted, so it reports the present calibration and LOCK follows the present run.
     - Logic bench case ``start_clears_cal_fail``. Row ``logic_bench``.
   * - R2
     - A RATIO write while locked reaches P at once. FB slows to 33 MHz, the pump drives VCTRL up by about 0.22 V, and CLK runs about 35 % fast while LOCK is still high.
     - high
     - RATIO is copied into an active ratio that drives P only when START is accepted, after LOCK and PFD_EN are low.
     - Logic bench cases ``active_ratio`` and ``ratio_change``. Row ``logic_bench``.
   * - R3
     - After a slip of two cycles the edge counts keep their difference, so LOCK never returns on a relocked loop. A difference of one from sampling near coincident edges can later read two on a sound loop.
     - medium
     - A slip re-zeroes the difference, and LOCK is asserted again only after the difference has stayed within one edge for 1024 cycles, so a steady frequency error is still caught.
     - Logic bench case ``slip_rezeroes``. Row ``logic_bench``.
   * - R4
     - At every cold start VCTRL sits below VLO until PRESET, so LO sets the sticky DRIFT_LO before the loop ever closes, and the flags can also set while the comparators are unbiased.
     - medium
     - HI and LO set the drift flags only while LOCK is high, and their filters are held in reset otherwise.
     - Logic bench case ``drift_gating``. Row ``logic_bench``.

Review of the first loop
------------------------

The first loop on transistors was then run at tt, ss and ff and read against the requirements. RV1 to RV6 are the failing cases measured on it, and DR8 to DR12 were found in the change that answers RV1. Each stays as a row or test named below. Rows still open are listed with their best figures in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - RV1
     - With VREG = VCTRL the ring runs near threshold. Band 0 at VMID read 497 MHz at ss -40 C and 849 MHz at tt 27 C, so a count at VMID found no band for N = 9 to 15 at ss -40 C and none for N = 15 at tt, and CLK stopped below 0.6 to 0.75 V of VCTRL, above the LO trip point.
     - high
     - VREG = VCTRL + V_OS in the LDO (0.306 to 0.335 V at VMID over the corners and ends), the bank unit re-sized to 3 x 3 um, the bands re-centred on the measured curves. Band 0 at VMID now reads 1230 to 2327 MHz and band 15 208 to 468 MHz (ring bench, schematic).
     - Rows ``clock_floor`` and ``band_centring`` (bench ``ring``) at -40 and 125 C of tt, ss and ff. Row ``calibration_failures`` of bench ``model`` at tt, ss and ff.
   * - RV2
     - The PFD bench loaded UP, UPB, DN and DNB with 10 fF each while the pump hangs unequal switch gates on them. pfd_skew passed in the bench while UP reached the pump 9 ps after DN in the loop, and static_phase_error missed (33.4 ps tt, 38.9 ps ss).
     - high
     - Transmission-gate switches of a 2 um PMOS and a 1 um NMOS with half-size dummies, so each of the four lines carries 3 um of PMOS and 1.5 um of NMOS gate. The PFD bench is loaded by the real pump with OUT at 0.9 V and a 2 ps time step, and the charge bench is driven by the real PFD.
     - Rows ``pfd_skew`` and ``tau_reset`` (bench ``pfd``), ``pump_charge_045``, ``pump_charge_090``, ``pump_charge_135`` (bench ``charge``), ``static_phase_error`` and ``phase_error_agreement`` (bench ``loop``) at tt, ss and ff.
   * - RV3
     - With DN pulsed 2 ns at 100 MHz with 100 ps edges, UP off and OUT held at 0.9 V (tt, schematic), the sink current peaked at 114 uA against its 41 uA level, and each pulse carried 4.1 fC more than its current times its width.
     - high
     - Matched complementary steering switches with half-size dummies, and the sink's source-coupled pair widened from 4 to 12 um for headroom (DR12).
     - Bench ``glitch`` with stretch rows ``sink_glitch``, ``source_glitch``, ``sink_excess_charge`` and ``source_excess_charge`` at tt, ss and ff, and the measurement's tests.
   * - RV4
     - The README's set-up command failed on a stock Debian Python with externally-managed-environment.
     - medium
     - Every Python package goes into a virtual environment under build/venv, and CI installs python3-venv where it is missing.
     - The clean-clone run of CI with the system Python and an empty HOME.
   * - RV5
     - doc/lock_transient.png showed the REF-to-FB offset on a +-1000 ps scale, so the static phase error could not be seen.
     - medium
     - A third panel shows the offset over the last microsecond before the phase step on a +-60 ps scale with the 30 ps limit marked.
     - The committed plot, from ``make lock``.
   * - RV6
     - Sign-off sat at its time-outs. Command benches started a new ngspice process for every sweep point, two at a time, behind every other bench, and ``loop_cpu`` gated on CPU seconds, which follow the machine's load.
     - high
     - The ring bench runs its sweep in one ngspice session. The PFD bench runs in about 70 s a corner. Every ngspice run of a command bench shares one limit of two processes. The loop bench runs one deck from the model's lock point, judged after the model's settling count, with the phase step in the same deck and KLU. Row ``loop_points`` bounds the deck's accepted time points, a goal records its CPU seconds, and CI prints each bench's wall time.
     - Row ``loop_points`` at tt, ss and ff. The wall times that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR8
     - With V_OS every band runs about 1.7 times faster at VMID + V_OS at ff -40 C, so band 15 runs 730 to 765 MHz, the slowest trial at N = 8 counts about 95 against 64, and the search ends in CAL_FAIL. Covering ff -40 C needs a bank ratio near 4.4 against the first cut's 2.9.
     - high
     - The bank unit is 3 x 3 um (doc/failures/ring-bank-ratio.md). Band 15 at VMID reads 468 MHz at ff -40 C and band 0 1230 MHz at ss 125 C (ring bench, schematic).
     - Row ``band_centring`` (bench ``ring``) at -40 and 125 C of tt, ss and ff. Row ``calibration_failures`` (bench ``model``), which searches N = 8 to 15 at both temperature ends.
   * - DR9
     - With V_OS = 0.25 V, VCTRL = 0.45 V gives VREG = 0.70 V, under the 0.75 V at which the clock stopped at ss -40 C, and with 0.36 V of dropout at 1.71 V VREG followed VCTRL only to 1.11 V, under the HI trip.
     - high
     - V_OS of 0.306 to 0.335 V, a wide low-Vt pass device, a wider input pair and tail for headroom at 0.45 V (doc/failures/ldo-low-input.md). VREG still sags 0.5 to 4.1 mV beyond the 20 mV bound at VCTRL 0.45 V at -40 C after three attempts (doc/failures/ldo-tracking-cold.md).
     - Rows ``clock_floor`` and ``vreg_tracking`` (bench ``ring``, the ring as load) and ``ldo_offset`` (bench ``ldo``) at -40 and 125 C of tt, ss and ff. ``vreg_tracking`` is open in signoff/pending.
   * - DR10
     - With V_OS, band 0 passes 1.2 GHz at VCTRL 0.95 V at ss, where div23 stops, and reaches about 3 GHz at tt -40 C. A stopped divider leaves the PFD holding UP, VCTRL rises further, and only a new START recovers.
     - high
     - A drop of LOCK sets LOST and the sequencer reacquires by itself. div23 missed the next cell's modulus when its return took about one input period, so FB stopped in a band of frequencies. Its modulus signals are now active low and each cell clocks the next on the fall of its state, which gives the modulus two input periods (doc/failures/ring-divider-headroom.md). The chain then divides band 0 at 2.03 GHz at ss 125 C and 2.70 GHz at ss -40 C with no wrong period (ring bench, schematic).
     - Row ``divider_headroom`` (bench ``ring``, the real divider at N = 8 and 15 in band 0 at VCTRL 1.35 V) at -40 and 125 C of tt, ss and ff. Logic bench case ``fb_stops_after_lock``.
   * - DR11
     - An offset that follows VDD/2 puts 0.14 V/V of supply on VREG, and the offset path's own noise reaches VREG at unity gain.
     - medium
     - V_OS is a gate-source voltage scaled by a ratio of res_high_po resistors, and the reference's PMOS mirror is 256 um at 4 um so that its follower keeps headroom, so V_OS moves 0.023 to 0.038 V per volt of VDD (ldo bench, schematic, tt, ss and ff at -40 and 125 C). The offset current's gate is filtered below the loop bandwidth. The offset devices form their own line of the noise estimate.
     - Rows ``ldo_offset`` and ``ldo_offset_supply`` and stretch row ``ldo_pole_design`` (bench ``ldo``) at -40 and 125 C of every corner. The ``vos`` line of the jitter estimate (bench ``model``, rows ``jitter_n8`` and ``jitter_n15``).
   * - DR12
     - Every buffer attempt left +0.14 to +0.21 fC at 0.45 V because the sink's common-source node dipped where its branch device had 0.14 V across it against a vdsat of 0.141 V. The charge bench, driven by kit inverters, also read +0.05 fC where the PFD's own edges gave +0.6 fC.
     - medium
     - The sink's source-coupled pair widened from 4 to 12 um, which leaves 0.17 V across it at 0.45 V, and the charge bench driven by the real PFD. With the real PFD the charge is now set by the switches' timing, and the rows stay open after seven recorded attempts (doc/failures/pump-charge.md).
     - Rows ``pump_charge_045``, ``pump_charge_090`` and ``pump_charge_135`` (bench ``charge``) at tt, ss and ff, open in signoff/pending.

The second build (logic, model, drawn pump, flow and datasheet) was read again with a clean-clone run of CI, and runs were made apart from the project's benches on copies of it. RV7, RV8, RV14 and RV18 concern the pump and the PFD and are answered below, with DR14 from the review of the plan's modes, whose flag the PFD now carries. The logic's use of that flag and the other findings of that reading are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - RV7
     - Each half-branch node had one transmission gate to OUT and one to REF, driven full swing from UP and UPB crossing at mid-rail, so near every crossing both were nearly off, the node jumped 0.12 to 0.27 V and the charge left by whichever path opened first. With ideal switches in the same core the net charge fell to 0.04 fC.
     - high
     - A driver cell in the pump (``pump_drive``, once for UP and UPB and once for DN and DNB) turns the incoming switch on 55 to 70 ps before the outgoing one turns off (tt, extracted), through a skewed first inverter, and gives each switch's PMOS and NMOS gates the same timing through two inverters and through a pass gate and an inverter. The drivers sit beside their switches, so four lines come from the PFD and the eight gate nets stay short. Every switch is a 4 um PMOS beside a 1 um NMOS on source and sink alike. The PFD's reset is ended by a ramp charged from the bias current, so tau_reset stays between 0.35 and 0.47 ns at the corners and 0.40 to 0.52 ns at the crossings, at the short end of its range (doc/failures/pump-charge.md, doc/pfd.rst).
     - Rows ``pump_charge_045``, ``pump_charge_090``, ``pump_charge_135`` and ``pump_charge_window`` (bench ``charge``), ``static_phase_error`` and ``phase_error_agreement`` (bench ``loop``), ``tau_reset`` (bench ``pfd``) at tt, ss and ff, and the stretch rows ``branch_swing`` and the glitch rows.
   * - RV8
     - The net charge was judged at three output voltages while it swung from -3.8 to +1.5 fC between them, and pump and PFD alone reached zero charge at a lead of 16 to 18 ps where the loop read 25 ps.
     - high
     - The charge bench sweeps 0.45 to 1.35 V in 50 mV steps and a row takes the largest magnitude. The loop bench prints its offset in three parts (the lead the pump needs, the skew at the PFD's pins and the charge the rest of VCTRL takes). The 6 to 10 ps that no block bench had were the FB edge at the PFD's pin, slowed by the divider buffer's load, with the loop deck's reference edge faster than the benches' (about 5 ps), and the ring's band plates still charging from their DC solution under the judged cycles (about 4 ps). The deck now takes the benches' 100 ps edge and starts the open band plates where the running ring holds them, and the divider's PFD feed is sized for its wire (doc/failures/loop-offset-parts.md). The deck's 20 ps step itself put about 2 ps into the skew at the pins, so REF's judged edges carry 5 ps corners (doc/failures/loop-deck-time-step.md). At tt the parts then read -0.54, -0.51 and -0.81 ps; at ss the judged cycles still sit on a drift of the ring (pending).
     - Row ``pump_charge_window`` at tt, ss and ff. The loop bench's figures ``offset_pump_ps``, ``offset_skew_ps`` and ``offset_rest_ps``, printed in the README's loop table.
   * - RV14
     - signoff/pump.toml listed the bias block, which has no layout, so pump_mismatch was judged on the schematic.
     - medium
     - The pump's own bench holds the pump alone, its bias current from an ideal source at 15, 20 and 25 uA, so the row is judged on the extracted pump. The README and datasheet say that the capacitance-only extraction bears on the charge, glitch, settling and loop rows and that a DC row reads as on the schematic.
     - Row ``pump_mismatch`` of signoff/pump.toml at -40 and 125 C of tt, ss and ff.
   * - RV18
     - pump_mismatch read 3.07 % at ss with low passives at 125 C and 1.42 % with ff transistors at 1.71 V and 125 C, tau_reset 0.626 ns at ss, 1.71 V, -40 C, and vreg_tracking 21.8 to 24.1 mV at the cold ends.
     - medium
     - Wider source switches and half branches give the source its headroom at 1.35 V (doc/failures/pump-crossing-headroom.md), and the reset ramp follows the bias current. The same work found the idle-node buffer ringing whenever it carried a whole branch current and the source regulator ringing at ss, -40 C, both mended (doc/failures/pump-regulator-ringing.md). vreg_tracking is not part of this change and stays open.
     - make crossings, recorded in doc/crossings.rst. Row ``pump_ringing`` (bench ``settle``) at tt, ss and ff.
   * - DR14
     - A phase window on the pulse width cannot reject a loop 0.1 % off frequency, because the offset crosses the two-sided window without a flag.
     - high
     - The PFD gives PHE, which detects the lead: each side is sampled by the other delayed by T_w, from a ramp charged from the bias current like the reset's, about 0.21 to 0.27 ns over the corners. Its flip-flops tap the outputs' isolation inverters, so UP, UPB, DN and DNB keep equal loads. The lock detector's use of PHE over a quiet count is not built yet.
     - Rows ``phe_window`` (0.12 to 0.30 ns) and ``phe_checks`` (PHE low at leads of -30, 0 and +30 ps and high at 0.5 ns of either sign) of bench ``pfd`` at tt, ss and ff.

The third build (make-before-break pump, PFD with PHE, the offset in parts) was read again with a clean-clone run of CI and with short runs of copies. RV20 to RV24 and their answers are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - RV20
     - The bottom plate of every switched-off band capacitor floated. It followed its stage node through the MIM, dipped below ground and was pumped through the off switch's junction over microseconds, so the ring sped up at a fixed VREG after every band change, and at ss the locked offset crept from -99 ps to -15.7 ps over 2.2 us.
     - high
     - A res_xhigh_po from each plate to its own stage node holds an off plate at the node's mean (about 1 Mohm for one unit, scaled with the load). The plate's lowest point is now above ground at every corner and temperature end, and the loop deck no longer needs an open-loop run to start the plates. band_drift reads at most 3.0 ppm/us (limit 20), and the plates settle in 14 to 34 ns and stay at 0.021 V or more at both temperature ends of tt, ss and ff (signoff sim of bench drift). With a first sizing of half these resistances the loop at ss read an agreement of 4.26 ps and a static phase error of 4.23 ps, against 16.8 ps before (signoff sim of bench loop at ss), and that sizing stopped band 11 at VCTRL 0.45 V at ss, -40 C, which the final one does not (doc/failures/ring-band-plates.md).
     - Rows ``band_drift``, ``plate_floor`` and ``plate_settling`` (bench ``drift``) at both temperature ends of tt, ss and ff, the range rows of bench ``ring``, and ``phase_error_agreement`` at ss.
   * - RV21
     - The loop bench spent most of its time on a lock deck that waited for the plate drift, 27 to 40 minutes a corner, and .ci/run took 45 to 62 minutes on 8 cores, 250 CPU minutes in all.
     - high
     - With the plates held, the lock deck is judged once the model's own offset has stayed within 5 ps of its final value, with no factor on that count, and it starts 0.5 ns from lock. The open-loop runs before it are shorter (8 cycles to tune VCTRL, one reference period to find the first FB edge). The ring bench deals its points to two sessions side by side. .ci/run prints the CPU minutes of every process it waited for. In the clean-clone CI run of commit 94b97a0 the loop bench took 36.6 to 37.4 minutes a corner, against 27 to 40 before and 52.7 in the first clean-clone run of this build, which a concurrent run slowed: its block benches 7.2 to 7.8 minutes and its lock deck 936 to 978 CPU seconds, with the step deck (742 to 811 s) and the power deck (344 to 428 s) beside it, all under the check's load of 14 to 17 runnable processes on 8 cores. The whole .ci/run took 3947 s (65.8 minutes) and 419.8 CPU minutes: 2898 s for the specification check, 869 s for the three fault runs after it. Neither aim is met: the loop bench's 20 minutes nor CI's 40, since 420 CPU minutes need 52 minutes on 8 cores even when fully packed (doc/failures/ci-bench-time.md); how the 250 CPU minutes above were counted is not recorded, so the two figures are not compared. Then the power deck gave way to probes on the lock deck's VDD pins, the model's PFD copy ran at a 10 ps step, the ring's 0.45 V points ran shorter, the drift bench ran as one run a temperature and every transient deck used KLU, each on the same figures (doc/failures/ci-bench-time.md). The clean-clone CI run of commit 940bfe2 took 2780 s (46.3 minutes) and 293.8 CPU minutes, the loop bench 23.7 to 24.3 minutes a corner. Both aims are still missed.
     - The clean-clone CI run's wall and CPU time and the loop bench's wall time, printed by .ci/run.
   * - RV22
     - The steering switches' transmission gates had a dead band at ss, 1.71 V, -40 C, where the net charge per pulse pair peaked at 1.74 fC near OUT = 0.60 V (extracted pump).
     - high
     - Not fixed. A DC sweep of one output switch at that crossing showed that the standard nmos carries the branch current only up to OUT = 0.55 V and the standard pmos only from about 1.0 V, so a low-threshold pmos is what ends the dead band. Low-threshold switches (attempts 17 to 22 in doc/failures/pump-charge.md, on the extracted pump) cut the peak there from 1.7 to 0.18 to 0.22 fC, but every such design missed pump_charge_135 at the corners (+0.15 to +0.29 fC at tt or ff and -0.17 fC at ss), a row that the standard switches meet, and dummies or another overlap moved ff and ss in opposite directions. The standard switches stay, and the dead band is listed in signoff/pending with its figures.
     - make crossings on the charge bench (doc/crossings.rst), and rows ``pump_charge_045``, ``pump_charge_090``, ``pump_charge_135`` and ``pump_charge_window`` at tt, ss and ff.
   * - RV23
     - FB reached the PFD with a 130 ps edge at ss, 1.71 V, -40 C against REF's 100 ps, and pfd_skew read -3.84 ps there.
     - medium
     - The PFD feed's last pull-up is 2.5 um, sized at that crossing, so FB's edge is 107 ps there and 74 to 104 ps at the corners. pfd_skew reads 1.19, 1.17 and 0.10 ps at tt, ss and ff and -0.62 to 0.76 ps at the four crossings (doc/failures/pfd-input-slew.md).
     - Row ``pfd_skew`` (bench ``pfd``) at tt, ss and ff, and make crossings.
   * - RV24
     - The judged window started two cycles after REF's edges gained their fine corners, so the offset still moved over the first judged cycles (offset_spread_ps 4.0 ps at tt).
     - low
     - REF's edges carry their corners from ten cycles before the judged window. offset_spread_ps reads 2.98, 3.05 and 4.61 ps at tt, ss and ff in the clean-clone CI run of commit 94b97a0, against 4.0 ps at tt before; at ff the spread is the offset still settling (-3.57 ps static phase error).
     - offset_spread_ps in the loop bench's figures.

The fourth build was measured again for every feedback loop and for the pump's charge over its window (RV25 to RV31), and a reading of the planned repairs added DR18 to DR22. RV25 to RV27, RV29, RV30, DR18 to DR20 and DR22 are answered below. RV28 and DR21 (CI's time and CPU budget) and RV31 (the whole loop at the crossings) are taken up next.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - RV25
     - The pump kept a dead band inside its window: with the standard steering switches the extracted pump left 1.69 fC per pulse pair at OUT = 0.60 V at ss, 1.71 V, -40 C, about 42 ps where the loop sits there, against the specification's 30 ps.
     - high
     - Every steering switch is a low-threshold 4/0.35 um pmos beside a low-threshold 1/0.15 um nmos, with a 1.5 um drive pull-up (doc/failures/pump-charge.md, attempts 23 to 25), and dummy switches on OUT take up the output switches' channel charge at the lock point (attempt 26). Bench ``charge`` now holds OUT through the filter cell, as the loop does. pump_charge_ends, the largest charge over 0.45 to 1.35 V, reads 0.194 to 0.495 fC at both temperature ends of tt and ss and at ff, -40 C, but 0.905 fC at ff, 125 C, against 0.6 fC, at 0.45 V, where the output switches' own gate charge stays (signoff sim of bench charge on commit 8cc0c50). pump_charge_045, pump_charge_090, pump_charge_135 and pump_charge_window miss their 0.08 fC at one or more corners. phase_error_agreement reads 0.33, 2.47 and 0.34 ps at tt, ss and ff with the dummies (doc/failures/loop-agreement-switch-charge.md). Every miss is open in signoff/pending with its figure.
     - Row ``pump_charge_ends`` (bench ``charge``) at both temperature ends of tt, ss and ff, make crossings on the charge bench, and ``phase_error_agreement`` (bench ``loop``).
   * - RV26
     - The pump's two regulators had 6.6 to 20 degrees of phase margin and as little as 0.3 dB of gain margin, because the Miller capacitors C1 and C2 had no nulling resistor and their right-half-plane zero sat under the crossover; a kick into GP rang at 37 MHz for about 100 ns, which bench settle could not see.
     - high
     - A nulling resistor of about 16 kohm (two res_high_po_0p35 of 7.5 um) in series with each Miller capacitor, and the idle-node buffer's compensation enlarged (doc/failures/pump-compensation.md). On the extracted pump the source regulator has at least 77.7 degrees and 13.3 dB, the sink regulator 83.0 degrees and 13.1 dB and the buffer 51.5 degrees and 11.9 dB over every switch state, level, bias and temperature end of tt, ss and ff (bench ``loops``, clean-clone CI run of commit 7bf7fa7). The kick now decays with a 12 to 13 ns time constant (doc/failures/pump-regulator-ringing.md).
     - Bench ``loops``, rows ``amp_phase_margin`` and ``amp_gain_margin`` at both temperature ends of tt, ss and ff; row ``pump_ringing`` of bench ``settle``.
   * - RV27
     - At ss, 125 C and OUT = 1.35 V the source regulator lost regulation (M12 and M13 in triode, loop gain 52 dB), and with the low-threshold switches it lost the loop altogether.
     - medium
     - The VCP diode M6 is 6/2 um in place of 3/2 um, which moves the source mirror's drain towards VDD (doc/failures/pump-source-headroom.md). The pump's regulators keep at least 70.5 dB of low-frequency loop gain at every point (bench ``loops``, clean-clone CI run of commit 7bf7fa7), and pump_mismatch reads at most 0.403 % on the drawn pump over its bias points (signoff/pump.toml in the same run). The 0.36 V budget is not closed: at ss, 125 C and 1.25 times the bias M12 and M13 stay in triode, and the loop gain there rests on the mirror.
     - Row ``pump_loop_dc_gain`` (bench ``loops``) and pump_mismatch in signoff/pump.toml.
   * - RV29
     - The LDO was stable only through the ring's own conductance: with the ring's current from an ideal sink, as at start-up, it had -3 to +24 degrees of phase margin.
     - medium
     - Pole splitting: a 9 x 9 um MIM and a nulling resistor of about 2.2 kohm from the pass gate to VREG, and a 10 x 10 um MIM across RO, in place of the capacitor from the pass gate to VDD (doc/failures/ldo-compensation.md). With the ring's measured load the LDO keeps at least 70.3 degrees and 18.5 dB, and with the same current from an ideal sink 62.8 degrees and 14.0 dB, over VCTRL 0.45 V to VHI + 50 mV at both temperature ends of tt, ss and ff (bench ``loops``, clean-clone CI run of commit 7bf7fa7). In the same run ldo_pole_design reads at least 81.4 MHz with both loads, the model's ldo_pole at least 22.7, ldo_offset 0.312 to 0.338 V and vreg_tracking at most 17.3 mV (ff, 125 C), against 19.67 mV before.
     - Bench ``loops`` with both loads; rows ``ldo_pole_design`` and ``ldo_pole``; ``vreg_tracking`` of bench ``ring``.
   * - RV30
     - Above VHI + 50 mV at 1.71 V the LDO drops out, V_OS falls and K_VCO falls, and nothing stated it.
     - low
     - The datasheet's section on the LDO's regulated range gives the top of the range and the headroom at VHI + 50 mV at each supply and temperature end, and its section on feedback loops gives each loop's margins at its worst point.
     - Datasheet; ``vreg_tracking`` as it is.
   * - DR18
     - The low-threshold switch and the source's headroom compete for the same 0.36 V at ss, 1.71 V, 125 C and OUT = 1.35 V.
     - high
     - The headroom budget is tabulated per corner, temperature and bias in doc/failures/pump-source-headroom.md. pump_mismatch stays within 1 % at every bias point (at most 0.403 %), and the regulators keep 60 dB, though the saturation voltages alone add to 0.43 V there.
     - pump_mismatch in signoff/pump.toml at 0.75, 1.0 and 1.25 times the bias; bench ``loops`` at 1.0 and 1.25 times the bias.
   * - DR19
     - The charge over the window and the agreement row measure different things, and the crossings judged a pump that is not drawn.
     - high
     - make crossings now simulates the pump from sign-off's own extraction in every bench that holds it. The loop's own charge at its lock point was 0.26 to 0.36 fC above the charge bench's, because the bench held OUT with an ideal source: a pulse pair dips a capacitive OUT by 2.5 to 3.5 mV through C2, and the half-branch nodes keep the dip. The charge bench now holds OUT through the filter cell, and dummy switches on OUT take up the output switches' gate charge; phase_error_agreement reads 0.33, 2.47 and 0.34 ps at tt, ss and ff against 6.88 to 8.43 ps before (doc/failures/loop-agreement-switch-charge.md). The ff, 1.71 V, 125 C crossing's charge at 0.45 V, the output gates' own charge, is listed in signoff/pending.
     - Row ``pump_charge_ends``; ``phase_error_agreement`` at tt, ss and ff; make crossings (doc/crossings.rst).
   * - DR20
     - The margin rows were undefined for the bias block's positive core and for the LDO in dropout.
     - medium
     - amp_phase_margin and amp_gain_margin take the negative loops that cross unity, the LDO from 0.45 V to VHI + 50 mV; the core has its own row, read as 0.566 to 0.633; a loop without a crossover fails the bench. The bias block's V/R loop, which passed 10 dB by 0.2 dB, now has C30 doubled and keeps 62.6 degrees and 14.3 dB (doc/failures/bias-loops.md).
     - Rows ``amp_phase_margin``, ``amp_gain_margin`` and ``bias_core_loop_gain`` of bench ``loops``.
   * - DR22
     - A margin resting on the ring's conductance conflicts with the LDO's pole and its dropout.
     - medium
     - The pole-splitting compensation of RV29, judged with the ring's measured load and with an ideal sink. Bench ``ldo`` reads its closed-loop pole with a ring-like load and with an ideal sink of the same current and gives the lesser (81.4 MHz at ss, 125 C, against 75).
     - Bench ``loops`` with both loads; rows ``ldo_pole_design`` and ``ldo_pole``.
