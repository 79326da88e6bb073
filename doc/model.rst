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

   * - jitter_n8_ps, jitter_n15_ps
     - rms jitter of CLK from 10 kHz to 31.25 MHz at the lock point, an estimate (see below)

``phase_step`` gives the stepper's FB-to-REF offset after a reference phase step, for the comparison with the transistor loop, and ``recentre`` gives the R1, C1 and C2 that put the unity-gain frequency at 3.5 MHz with the zero at w_c/6 and the shunt pole at 7 w_c.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter rows and the phase-noise plot are estimates from simulated sensitivities and device noise (``sevtile/noise.py``). They are taken at the lock point of N = 8 and of N = 15 that the model finds at the corner temperature.

The ring is run twice side by side with its supply held at the locked VREG (benches/noise_isf.sp), once free and once with 36 charge kicks of 0.5 fC times (1 + band / 6), twelve into each ring node, spaced 2.618 cycles apart so that their phases spread over the cycle. The edge shift after each kick, less the shift after the one before, gives the impulse sensitivity at that phase. Each kicked node is then held at its bias point of the cycle in one .noise session (benches/noise_ring.sp), which gives the short-circuit noise current there. White noise takes the cycle mean of the squared sensitivity and flicker the square of its mean, and the sum over the nodes is the ring's open-loop phase noise.

The other sources come from .noise at the locked bias point (benches/noise_blocks.sp), with VCTRL held at the lock voltage and the ring replaced by a kit resistor that draws its current. The noise current into VCTRL is read with the pump idle and with both branches conducting. The pump conducts for tau_reset of every reference cycle, so its white noise is weighted by that share and its flicker by its square. The noise voltage on VREG is read with VCTRL held. The REF and FB input stages of the PFD are held at their trip points (benches/noise_reference.sp), and their output noise over the slope of a 100 ps edge gives the edge jitter.

.. list-table::
   :header-rows: 1

   * - source
     - device noise
     - transfer to CLK phase
   * - ring
     - ring nodes, through the impulse sensitivity
     - 1 / (1 + L)
   * - LDO, V_OS path
     - VREG with VCTRL held
     - 2 pi K_VCO / (j w (1 + L))
   * - pump, filter resistor, window
     - current into VCTRL
     - 2 pi N / I_CP L / (1 + L)
   * - bias
     - its share of both of the above
     - both
   * - reference and PFD
     - REF and FB edge jitter, sampled once a reference cycle
     - N L / (1 + L)

The offset path of the LDO forms the V_OS line: its reference (XMR and XRR devices), start-up (XMS), the gate filter of the offset current (XRF, XCF) and the feedback resistors that carry it (XRO). An LDO that holds VREG less than 0.1 V above VCTRL has no offset path, and the V_OS line is then zero and says so. An LDO with an offset whose devices are not found leaves the line missing, and the jitter row is then not given.

Results
-------

Bench model was run once at each corner on the schematic netlists with the offset LDO, the 3 um ring bank and the filter re-centred on that ring's gain, beside other runs on the shared machine: at tt by ``make model-tt`` (386 s of wall time) and at ss and ff by ``python3 -m sevtile.loop --model`` with the corner's header (307 and 318 s). The fitted parameters were:

.. list-table::
   :header-rows: 1

   * - corner
     - I_CP (uA)
     - tau_reset (ns)
     - R1 (kohm)
     - C1 (pF)
     - C2 (pF)
     - LDO pole (MHz)
     - V_OS (mV)
   * - tt, 1.8 V, 27 C
     - 41.03
     - 0.423
     - 5.400
     - 47.34
     - 1.105
     - 262.5
     - 313
   * - ss, 1.71 V, 125 C
     - 34.01
     - 0.569
     - 6.264
     - 53.12
     - 1.240
     - 157.6
     - 315
   * - ff, 1.89 V, -40 C
     - 49.58
     - 0.324
     - 4.655
     - 41.87
     - 0.977
     - 391.3
     - 311

and the rows:

.. list-table::
   :header-rows: 1

   * - corner
     - N = 8 band, VCTRL (V), K_VCO (MHz/V)
     - N = 15 band, VCTRL (V), K_VCO (MHz/V)
     - bandwidth N = 8 / 15 (MHz)
     - phase margin N = 8 / 15 (deg)
     - LDO pole ratio
     - jitter estimate N = 8 / 15 (ps)
     - ramp margin from cold / hot (mV)
   * - tt
     - 8, 0.885, 887
     - 3, 0.918, 1436
     - 3.833 / 3.332
     - 60.9 / 62.1
     - 68.5
     - 7.30 / 6.96
     - 322 / 339
   * - ss
     - 5, 0.879, 794
     - 1, 0.839, 1444
     - 3.282 / 3.187
     - 62.2 / 62.5
     - 47.4
     - 8.79 / 8.73
     - 354 / 357
   * - ff
     - 14, 0.951, 805
     - 6, 0.961, 1442
     - 3.679 / 3.524
     - 60.5 / 60.7
     - 102.7
     - 6.08 / 6.01
     - 235 / 370

No band search failed at -40 or 125 C at any corner, and the longest relock took 7.87 us. The jitter estimate at N = 15 splits as below, in ps rms from 10 kHz to 31.25 MHz.

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - ss
     - ff
   * - V_OS path
     - 5.52
     - 6.19
     - 5.14
   * - LDO
     - 3.03
     - 4.58
     - 2.13
   * - pump
     - 1.85
     - 2.58
     - 1.40
   * - filter resistor
     - 1.76
     - 2.23
     - 1.42
   * - ring
     - 1.51
     - 2.28
     - 1.06
   * - bias
     - 0.22
     - 0.40
     - 0.15
   * - window, reference and PFD
     - 0.03
     - 0.03
     - 0.02
   * - total
     - 6.96
     - 8.73
     - 6.01

The V_OS path is the largest line. Its noise is that of the reference current mirrored five times into the offset device, and it reaches VREG with a gain of about 2.5, so the gate filter of the offset device (RF with CF) must sit well below the loop bandwidth. With a 2 MHz corner the line gave 14.4 ps at tt and N = 15 and the total 15.2 ps, against 5.5 ps with the present 600 kHz corner and the filter re-centred for a 3.3 MHz bandwidth. doc/phase_noise.png shows the lines at tt and N = 15.

Planted fault
-------------

The fault of bench model (tests/faults/filter_r1_length.patch) draws R1 at a tenth of its length. On the filter before its re-centring, bench model at tt on a patched copy fitted R1 = 1.187 kohm and gave a phase margin of 42.3 degrees at N = 8 and 40.2 at N = 15, so phase_margin_n15 missed its 50 degrees. The patch now takes R1 from 5.4 to about 1.4 kohm, and sign-off's fault check runs it again.

Test case
---------

``make model-case`` runs bench model at tt and copies its fitted parameters to tests/cases/model_tt.json, which the unit tests and the logic bench read. The file is generated and says so in its ``generated_by`` field. ``make phase-noise`` draws doc/phase_noise.png from the noise record of the same run.
