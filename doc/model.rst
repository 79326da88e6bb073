Phase-domain model
==================

The model (``sevtile/model.py``) describes the loop at one corner from figures that the block testbenches measure at that corner. Bench ``model`` (``python3 -m sevtile.loop --model``) runs those testbenches, fits the parameters and prints the model's rows. Every figure of this bench comes from the model on schematic block measurements, never from a whole-loop simulation.

Linear loop
-----------

The open-loop gain is

.. math::

   L(s) = \frac{I_{CP}\, Z(s)\, K_{VCO}}{N s}\, e^{-s T_{ref}/2}\, \frac{1}{1 + s/\omega_{LDO}},
   \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)\,(1 + s R_1 C_1 C_2 / (C_1 + C_2))}

with K_VCO in Hz/V, so that the 2 pi of the phase detector and the oscillator cancel. The half-period sampling delay is a Pade approximant of order 6, and the margins are found with python-control with s counted in Mrad/s, because SI coefficients span too many decades for its root finder. The bandwidth is the unity-gain frequency of L(s), and the phase margin is taken there.

K_VCO is the slope of the ring's tuning curve at the lock point. The lock point of a ratio is the band that the model's own band search picks at VMID, and the VCTRL at which that band runs at N times 62.5 MHz. The C1 node carries no steady current, so it sits at VCTRL, and VREG sits V_OS above it.

Block parameters
----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - testbench
     - taken as
   * - I_CP, mismatch
     - pump (benches/pump.sp)
     - mean of source and sink at 0.90 V, and source minus sink there
   * - tau_reset
     - pfd (benches/pfd.sp)
     - width of the coincident UP and DN pulses
   * - R1, C1, C2
     - filter values (benches/filter_values.sp)
     - fitted to the filter's admittance with VCTRL driven at 3.5 MHz
   * - VLO, VMID, VHI
     - filter values
     - operating point of the window ladder
   * - LDO pole, V_OS
     - LDO (benches/ldo.sp)
     - -3 dB frequency from VCTRL to VREG, and VREG minus VCTRL at VDD/2
   * - tuning curves
     - ring (benches/ring.sp)
     - every band at VMID, and bands 0, 7 and 15 at 0.45, 0.75, 1.05 and 1.35 V, at -40 C, 125 C and the corner temperature

The admittance fit uses I = jw (C2 + C1 V1) and 1 - V1 = jw R1 C1 V1 for a 1 V drive on VCTRL, where V1 is the R1-C1 node. Wiring and switch capacitance on VCTRL is part of C2.

Only three bands are swept in VCTRL, to keep the bench short. Every other band takes the shape of its two nearest swept bands, weighted by its own delay (1/f) at VMID, and is scaled to its own frequency at VMID. The ring is also measured at the corner's own temperature (27 C at tt), because its frequency is not linear in temperature: at tt, band 0 at 0.75 V runs 4.6 % faster at 27 C than the straight line between -40 and 125 C gives. Between measured temperatures the frequency is interpolated linearly, which only the ramps use. A ring that gives no clock at a voltage is taken as stopped there and below.

Stepper
-------

``Plant`` advances the pump, the filter, the LDO and the ring by one reference cycle per call. The PFD is tri-state, with both outputs reset tau_reset after the later edge, and the pump then carries its mismatch for that time. Each cycle is cut into 16 steps and at every feedback edge. In each step the filter nodes follow their exact solution for a constant pump current, the ring's supply follows VCTRL through the LDO pole, and the ring phase grows by the mean frequency of the step. PRESET pulls both filter nodes to VMID with a 60 ns time constant. A ring that stops gives no feedback edges.

``Sequencer`` runs the control sequence of the logic on the plant with the same constants (reference cycles): PRESET_WAIT 24, trials of 2 + 64 + 3, CAL_TOLERANCE 8, SETTLE 128 and LOCK_CYCLES 64. The band search is binary, most significant bit first. A count above 64 moves the search to a slower band. Band 0 gets a fifth trial when the search ends there, and the nearer of the two bands that bracket the target is kept. Before LOCK, a REF-to-FB difference of two edges re-zeroes the difference and restarts the count of 64.

Rows
----

.. list-table::
   :header-rows: 1

   * - figure
     - how it is found
   * - bandwidth_n8_mhz, bandwidth_n15_mhz
     - unity-gain frequency at the lock point, corner temperature
   * - phase_margin_n8_deg, phase_margin_n15_deg
     - phase margin there, with the sampling delay and the LDO pole
   * - ldo_pole_ratio
     - LDO pole over the highest bandwidth of N = 8 to 15 at the corner temperature
   * - calibration_failures
     - band searches over N = 8 to 15 at -40 and 125 C that end off the target by more than 8 counts
   * - ramp_from_cold_margin_mv, ramp_from_hot_margin_mv
     - the loop is calibrated and locked at one end, then the temperature is ramped to the other over 4096 reference cycles and held for 256 more. The figure is the least distance of VCTRL to 0.45 V or 1.35 V over every N. Where the FB count slips by two edges, lock is lost and the figure is minus the margin at that cycle.
   * - relock_us
     - longest time from START to LOCK over the 56 ratio changes at the corner temperature, each from a locked loop. Where LOCK is not back within 2176 cycles of closing the loop, the figure is the time at which the count stopped and a note says so.

The jitter rows (jitter_n8_ps and jitter_n15_ps) are printed only when the noise estimate is present. They are never printed as zero.

``phase_step`` gives the stepper's FB-to-REF offset after a reference phase step, for the comparison with the transistor loop, and ``recentre`` gives the R1, C1 and C2 that put the unity-gain frequency at 3.5 MHz with the zero at w_c/6 and the shunt pole at 7 w_c.

Test case
---------

``make model-case`` runs the block testbenches at tt and writes tests/cases/model_tt.json, the parameters that the unit tests read. The file is generated and says so in its ``generated_by`` field.
