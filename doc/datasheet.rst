Sevtile datasheet
=================

Sevtile is an integer-N clock multiplier for one tile of a SKY130 accelerator. It multiplies a 62.5 MHz reference by N = 8 to 15, so the tile clock runs from 500 to 937.5 MHz, with no post-divider. The oscillator is a three-stage inverter ring on a supply VREG that an LDO holds a fixed offset V_OS above the loop filter voltage VCTRL, so VCTRL sets the ring's supply and with it the frequency. A 4-bit bank of switched MIM loads on each ring stage selects one of 16 bands, and the control logic picks the band by counting feedback edges, so that the locked VCTRL sits near the middle of its 0.45 to 1.35 V window at every corner and temperature. The 40 uA charge pump splits each current into two source-coupled half branches whose common-source node is regulated by a two-stage Miller-compensated amplifier, after "A high current matching over full-swing and low-glitch charge pump circuit" (section 3).

The analog blocks are transistor-level xschem schematics on the sky130A PDK, the charge pump is also drawn in Magic, and the control logic is synthesisable SystemVerilog taken through the PDK's stock OpenROAD flow on sky130hd.

Block diagram
-------------

::

    REF --50 ohm--> PFD --UP/UPB--> PUMP --> VCTRL --> LDO --VREG--> RING --> CLKBUF --> CLK (200 fF)
                    ^    DN/DNB      ^        |  |                    ^ BAND[3:0]  |
                    |                | IB     |  +---> WINDOW --HI/LO-+            | CLKDIV
                    |              BIAS    FILTER (R1 C1, C2)         |            v
                    +-------------- FB <----------- DIVIDER (3 x DIV23) <----------+
                                                       ^ P[2:0]
      sevtile_ctrl (clocked by REF): registers, sequencer, band search, lock and drift detection
            drives EN, PFD_EN, PRESET, BAND[3:0], P[2:0] and reads FB, HI, LO

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - junction temperature
     - -40
     -
     - 125
     - C
   * - reference frequency, through 50 ohm with 100 ps edges
     -
     - 62.5
     -
     - MHz
   * - ratio N
     - 8
     -
     - 15
     -
   * - output frequency
     - 500
     -
     - 937.5
     - MHz
   * - CLK load
     -
     - 200
     -
     - fF

The sign-off corners are tt (typical transistors, 1.8 V, 27 C), ss (slow transistors, 1.71 V, 125 C, resistors and capacitors high) and ff (fast transistors, 1.89 V, -40 C, resistors and capacitors low). Rows marked for both temperature ends are run at -40 and 125 C at each corner's process and supply.

Ports
-----

The analog top ``sevtile`` (spice/sevtile.spice):

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - REF
     - in
     - 62.5 MHz reference
   * - CLK
     - out
     - tile clock, 500 to 937.5 MHz, into 200 fF
   * - FB
     - out
     - divider output to the logic, a pulse at f_CLK / N from its own buffer
   * - HI, LO
     - out
     - window comparators, VCTRL above 0.68 VDD or below 0.32 VDD
   * - EN
     - in
     - bias, LDO and ring on
   * - PFD_EN
     - in
     - PFD released from reset, so the pump acts
   * - PRESET
     - in
     - VCTRL and the R1-C1 node tied to VMID (0.5 VDD)
   * - BAND[3:0]
     - in
     - band code, 0 is the fastest band
   * - P[2:0]
     - in
     - N - 8
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The control logic ``sevtile_ctrl`` (rtl/sevtile_ctrl.sv) drives EN, PFD_EN, PRESET, BAND and P of the analog top and reads FB, HI and LO. Its own ports are ``refclk`` (REF), ``rst_n`` (asynchronous reset, active low), the register bus ``addr[1:0]``, ``write`` and ``wdata[7:0]`` sampled on the rising REF edge, ``rdata[7:0]`` registered one cycle after the address, and ``lock``. Every output is reset asynchronously, so all outputs are known while reset is asserted, before REF runs.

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
     - EN reads and writes. START reads 0 and is accepted only in a write that also sets EN. A write with EN clear turns the PLL off.
   * - 1
     - RATIO
     - N (3:0)
     - 8
     - A write outside 8 to 15 is refused, leaves N unchanged and sets ERR. N reaches P[2:0] only at the next START.
   * - 2
     - STATUS
     - LOCK (0), BUSY (1), CAL_FAIL (2), DRIFT_HI (3), DRIFT_LO (4), LOST (5), ERR (6)
     - 0
     - LOCK and BUSY are read only. The other five are sticky and cleared by writing 1. An accepted START clears CAL_FAIL.
   * - 3
     - BAND
     - band (3:0)
     - 8
     - read only, the band in use

Sequences
---------

Times are counted in reference cycles of 16 ns. The constants are parameters of ``sevtile_ctrl``, and the model's time stepper uses the same values.

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - time
   * - EN to the end of the bias wait (BIAS_WAIT)
     - 64
     - 1.02 us
   * - preset, PRESET high and PFD_EN low (PRESET_WAIT)
     - 24
     - 0.38 us
   * - one band trial (TRIAL_SETTLE + WINDOW + READBACK)
     - 2 + 64 + 3
     - 1.10 us
   * - band search, four trials (a fifth at band 0 when every trial was slow)
     - 276 (345)
     - 4.42 us (5.52 us)
   * - PFD_EN to the lock detector's start (SETTLE)
     - 128
     - 2.05 us
   * - difference within one edge before LOCK rises (LOCK_CYCLES)
     - 64
     - 1.02 us
   * - START to LOCK
     - 493 (562)
     - 7.89 us (8.99 us)

Start-up
   A write of CTRL with EN and START set raises EN at once. After the bias wait the sequencer holds PRESET high and PFD_EN low, so VCTRL and C1 sit at VMID, copies RATIO into the active ratio, and waits for the preset. A START written during the bias wait is kept until the wait ends.

Calibration
   The band search is binary, most significant bit first, from band 8. Each trial sets the band, clears the FB counter, opens its gate for 64 reference cycles and reads the count three cycles after the gate closes. The counter is clocked by FB through a two-flop synchronised gate and is kept in Gray code, so a ring that does not run reads zero and the search still ends. A count above 64 means the band is too fast. The two trials that bracket the target are compared and the band whose count is nearer to 64 is chosen. PRESET then falls and PFD_EN rises. Calibration fails when the chosen count is more than 8 away from 64. CAL_FAIL is then set, the best band is kept, and the loop is not closed.

Lock
   LOCK rises once the REF and FB edge counts have differed by at most one edge for 64 cycles, counted from 128 cycles after PFD_EN rises. LOCK falls as soon as the difference reaches two, which sets LOST, and returns after 1024 cycles within one edge. Where LOCK has not returned within 2048 cycles, or FB has stopped for 4 cycles, the sequencer reruns the preset, the search and the acquisition with the active ratio. The tile must not use CLK while LOCK is low.

Ratio change
   A write of RATIO followed by START reruns the preset, the search and the acquisition with the new N, and takes the same 493 cycles (562 when band 0 is tried). Row ``relock`` gives the longest relock over all 56 ratio changes from the model's stepper at each corner.

Drift
   HI and LO are synchronised and set DRIFT_HI or DRIFT_LO after 8 consecutive samples while LOCK is high. The band is never changed while locked, so a drift flag asks the system for a new START at its next convenient point.

Performance
-----------

.. begin generated run
.. end generated run

Each row of the specification is listed with its limit and its figure at the three corners. Where a row runs at both temperature ends, or over mismatch samples, the figure given is the worst of them at that corner. The source says where the figure comes from: ``transistors, pump extracted`` is a simulation of the transistor netlists with the charge pump from its extracted layout (capacitance only) and the other blocks from their schematics, ``transistors, schematic`` uses the schematics alone, ``model`` is the phase-domain model fitted to the same run's block simulations at that corner, and ``estimate`` is an estimate from simulated sensitivities and device noise. Stretch rows are printed and gate nothing.

.. begin generated results
.. end generated results

Unmet and estimated rows
~~~~~~~~~~~~~~~~~~~~~~~~

The rows below were missed or not measured in this run. The reasons are those recorded in the project's list of open items.

.. begin generated open
.. end generated open

The jitter rows (``jitter_n8``, ``jitter_n15``) are estimates. The model integrates the CLK phase noise from 10 kHz to 31.25 MHz, with each source's noise taken from ``.noise`` runs of its block at the lock point and the ring's noise through its impulse sensitivity function. No transient noise simulation of the whole loop stands behind them.

Power
-----

The supply power in lock at 937.5 MHz (N = 15), split by block in a testbench that feeds each block from its own supply with the same wiring as the analog top.

.. begin generated power
.. end generated power

Control logic
-------------

``sevtile_ctrl`` is taken through the PDK's stock OpenROAD flow on sky130hd (flow/run.sh). It is timed at the slow Liberty corner (ss, 1.60 V, -40 C) and the fast one (ff, 1.95 V, -40 C), each with a 5 % derate. REF is constrained at 62.5 MHz and FB at a 3.1 ns period, 10 % above band 0 at VMID at ff and -40 C divided by 8, which is the fastest FB that the logic counts. The figures are those of the same run's flow testbench.

.. begin generated logic
.. end generated logic

Tuning curves
-------------

.. image:: tuning_curves.png
   :alt: frequency against VCTRL for the 16 bands at -40 and 125 C

Frequency against VCTRL for every band at tt, -40 and 125 C, schematic netlists (``make ring-curves``).

Lock transient
--------------

.. image:: lock_transient.png
   :alt: REF to FB offset and VCTRL of the whole transistor loop while it locks

The FB-minus-REF offset and VCTRL of the whole transistor loop at N = 15, tt, from the loop testbench.

Phase noise
-----------

.. image:: phase_noise.png
   :alt: CLK phase noise by source at N = 15, tt

CLK phase noise by source at N = 15, tt, from the model (an estimate from simulated sensitivities and device noise).

Charge pump layout
------------------

.. image:: pump_layout.png
   :alt: layout of the charge pump

.. begin generated layout
.. end generated layout
