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

The control logic ``sevtile_ctrl`` (rtl/sevtile_ctrl.sv) drives EN, PFD_EN, PRESET, BAND and P of the analog top and reads FB, HI and LO. Its own ports are ``refclk`` (REF), ``rst_n`` (reset, active low, asserted at any time and released after a rising REF edge like a bus input), the register bus ``addr[1:0]``, ``write`` and ``wdata[7:0]`` sampled on the rising REF edge, ``rdata[7:0]`` registered one cycle after the address, and ``lock``. Every output is reset asynchronously, so all outputs are known while reset is asserted, before REF runs.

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
   * - START to LOCK, with the bias running
     - 493 (562)
     - 7.89 us (8.99 us)
   * - EN and START in one write to LOCK, from power-off
     - 557 (626)
     - 8.91 us (10.02 us)

Start-up
   A write of CTRL with EN and START set raises EN at once. After the bias wait the sequencer holds PRESET high and PFD_EN low, so VCTRL and C1 sit at VMID, copies RATIO into the active ratio, and waits for the preset. A START written during the bias wait is kept until the wait ends.

Calibration
   The band search is binary, most significant bit first, from band 8. Each trial sets the band, clears the FB counter, opens its gate for 64 reference cycles and reads the count three cycles after the gate closes. The counter is clocked by FB through a two-flop synchronised gate and is kept in Gray code, so a ring that does not run reads zero and the search still ends. A count above 64 means the band is too fast. The two trials that bracket the target are compared and the band whose count is nearer to 64 is chosen. PRESET then falls and PFD_EN rises. Calibration fails when the chosen count is more than 8 away from 64. CAL_FAIL is then set, the best band is kept, and the loop is not closed.

Lock
   LOCK rises once the REF and FB edge counts have differed by at most one edge for 64 cycles, counted from 128 cycles after PFD_EN rises. LOCK falls as soon as the difference reaches two, which sets LOST, and returns after 1024 cycles within one edge. Where LOCK has not returned within 2048 cycles, or FB has stopped for 4 cycles, the sequencer reruns the preset, the search and the acquisition with the active ratio. The tile must not use CLK while LOCK is low.

Ratio change
   A write of RATIO followed by START reruns the preset, the search and the acquisition with the new N, and takes the same 493 cycles (562 when band 0 is tried). Row ``relock`` gives the longest relock over all 56 ratio changes from the model's stepper at each corner.

Drift
   HI and LO are synchronised and set DRIFT_HI or DRIFT_LO after 8 consecutive samples while LOCK is high. The band is never changed while locked, so a drift flag tells the system to write START at a convenient point, which recalibrates the band.

Performance
-----------

.. begin generated run

Figures from clean-clone CI run of commit 535b136, read from its spec/values.csv by scripts/datasheet.py.

.. end generated run

Each row of the specification is listed with its limit and its figure at the three corners. Where a row runs at both temperature ends, or over mismatch samples, the figure given is the worst of them at that corner. The source says where the figure comes from: ``transistors, pump extracted`` is a simulation of the transistor netlists with the charge pump from its extracted layout (capacitance only) and the other blocks from their schematics, ``transistors, schematic`` uses the schematics alone, ``model`` is the phase-domain model fitted to the same run's block simulations at that corner, and ``estimate`` is an estimate from simulated sensitivities and device noise. Stretch rows are printed and gate nothing. The extraction holds capacitance only, so it bears on the rows that move charge in time (the charge, glitch, settle and loop rows and the PFD's skew and reset width). A DC row such as pump_mismatch reads the same on the extracted pump as on its schematic.

.. begin generated results

=====================  ================  ==========  ==========  ==========  ======  ===========================  ============
row                    limit             tt          ss          ff          unit    source                       status
=====================  ================  ==========  ==========  ==========  ======  ===========================  ============
range_low              at most 500       111.7       72.6        173.8       MHz     transistors, schematic       met
range_high             at least 937.5    2084        1818        2345        MHz     transistors, schematic       met
band_overlap           at least 20       92.1        92.57       91.37       %       transistors, schematic       met
band_drift             at most 20        1.291       2.307       0.1455      ppm/us  transistors, schematic       met
pump_mismatch          at most 1         0.002828    0.05054     0.03117     %       transistors, pump extracted  met
pump_mismatch_spread   at most 3         2.389                               %       transistors, pump extracted  stretch, met
window_margin          at least 50       123.9       95.43       63.13       mV      transistors, schematic       met
lock_typical           at least 1        1                                           transistors, pump extracted  met
lock_corners           at least 1        1           1           1                   transistors, pump extracted  met
static_phase_error     at most 30        0.3456      2.232       0.2355      ps      transistors, pump extracted  met
phase_error_agreement  at most 5         0.3347      2.467       0.345       ps      transistors, pump extracted  met
reference_spur         at most -35       -80.65      -75.08      -65.87      dBc     estimate                     met
power                  at most 14        3.462                               mW      transistors, pump extracted  met
model_agreement        at most 20        5.698       4.576       8.582       %       model and transistors        met
bandwidth_n8           2.5 to 6.25       3.766       3.389       3.623       MHz     model                        met
bandwidth_n15          2.5 to 6.25       3.311       3.177       3.427       MHz     model                        met
phase_margin_n8        at least 50       60.43       60.64       60.23       deg     model                        met
phase_margin_n15       at least 50       61.6        61.44       60.45       deg     model                        met
ldo_pole               at least 10       38.78       22.74       65.09               model                        met
jitter_n8              at most 15        7.105       8.36        6.094       ps      estimate                     met
jitter_n15             at most 15        6.797       8.163       6.006       ps      estimate                     met
ramp_from_cold         at least 0        329.2       365.2                   mV      model                        met
ramp_from_hot          at least 0        363.4       352.7                   mV      model                        met
relock                 at most 10        7.872       8.976       7.872       us      model                        stretch, met
logic_bench            at most 0         0                                           RTL and flow                 met
logic_reset            at most 0         0                                           RTL and flow                 met
flow_routing           at most 0         0                                           RTL and flow                 met
setup_slow             at least 0        0.3911                              ns      RTL and flow                 met
hold_slow              at least 0        0.5886                              ns      RTL and flow                 met
setup_fast             at least 0        2.239                               ns      RTL and flow                 met
hold_fast              at least 0        0.1048                              ns      RTL and flow                 met
plate_floor            at least -0.1     0.0266      0.0215      0.0329      V       transistors, schematic       met
plate_settling         at most 50        25.84       32.73       19.59       ns      transistors, schematic       met
clock_floor            at most 0         0           0           0                   transistors, schematic       met
band_centring          at least 0.5      1.99        0.834       1.24                transistors, schematic       met
vreg_tracking          at most 20        10.82       11          17.27       mV      transistors, schematic       met
divider_headroom       at most 0         0           0           0                   transistors, schematic       met
ldo_offset             0.25 to 0.35      0.3262      0.3218      0.3383      V       transistors, schematic       met
ldo_offset_supply      at most 0.05      0.02677     0.03744     0.03296     V/V     transistors, schematic       met
ldo_pole_design        at least 7.5e+07  1.019e+08   8.14e+07    1.205e+08   Hz      transistors, schematic       stretch, met
pfd_skew               -2 to 2           1.18        1.17        0.1         ps      transistors, pump extracted  met
tau_reset              0.3 to 0.6        0.4096      0.4673      0.3532      ns      transistors, pump extracted  met
phe_window             0.12 to 0.3       0.2375      0.2687      0.2125      ns      transistors, pump extracted  met
phe_checks             at most 0         0           0           0                   transistors, pump extracted  met
pump_charge_045        -0.08 to 0.08     -0.2563     -0.194      -0.3966     fC      transistors, pump extracted  missed
pump_charge_090        -0.08 to 0.08     0.005103    0.04525     -0.1358     fC      transistors, pump extracted  missed
pump_charge_135        -0.08 to 0.08     0.2237      0.07287     0.3134      fC      transistors, pump extracted  missed
pump_charge_window     at most 0.08      0.2563      0.194       0.3966      fC      transistors, pump extracted  missed
pump_charge_ends       at most 0.6       0.4951      0.2669      0.9047      fC      transistors, pump extracted  missed
branch_swing           printed           53.84       54.21       64.42       mV      transistors, pump extracted  printed
pump_ringing           at most 0.05      2e-09       1e-08       1.2e-07     uA      transistors, pump extracted  met
amp_phase_margin       at least 45       59.57       66.92       51.54       deg     transistors, pump extracted  met
amp_gain_margin        at least 10       12.97       13.44       11.91       dB      transistors, pump extracted  met
pump_loop_dc_gain      at least 60       73.82       70.45       72.28       dB      transistors, pump extracted  met
bias_core_loop_gain    at most 0.8       0.6164      0.6036      0.6334              transistors, pump extracted  met
sink_glitch            printed           63.53       37.11       125.5       uA      transistors, pump extracted  printed
source_glitch          printed           38.42       35.48       44.42       uA      transistors, pump extracted  printed
sink_excess_charge     printed           3.352       3.69        3.492       fC      transistors, pump extracted  printed
source_excess_charge   printed           3.951       4.443       3.61        fC      transistors, pump extracted  printed
preset_settling        at most 300       92.61       132.7       62.5        ns      transistors, schematic       met
icp_r1                 printed           0.1127      0.108       0.1179      V       transistors, schematic       printed
loop_points            at most 400000    7.692e+04   8.304e+04   7.107e+04           ngspice                      met
loop_cpu               printed           1135        1181        1088        s       ngspice                      printed
power_ring_ldo         printed           1.188       0.871       1.614       mW      transistors, pump extracted  printed
power_clkbuf           printed           1.049       1.039       1.057       mW      transistors, pump extracted  printed
power_divider          printed           0.1264      0.1185      0.136       mW      transistors, pump extracted  printed
power_pfd_pump         printed           0.674       0.5489      0.8368      mW      transistors, pump extracted  printed
power_bias_window      printed           0.4249      0.3439      0.5282      mW      transistors, pump extracted  printed
power_blocks           printed           3.462       2.921       4.172       mW      transistors, pump extracted  printed
power_gap              printed           -4.971e-06  -1.031e-05  -0.0001844  %       transistors, pump extracted  printed
calibration_failures   at most 0         0           0           0                   model                        met
=====================  ================  ==========  ==========  ==========  ======  ===========================  ============

.. end generated results

Unmet and estimated rows
~~~~~~~~~~~~~~~~~~~~~~~~

The rows below were missed or not measured in this run. The reasons are those recorded in the project's list of open items.

.. begin generated open

- ``pump_charge_045`` (missed): -0.256 fC tt, -0.194 ss, -0.397 ff (limit 0.08, same runs): the charge that the output switches leave in OUT at the bottom of the window, where the dummy switches, sized for the lock point, take up little of it; twenty-six attempts in doc/failures/pump-charge.md
- ``pump_charge_090`` (missed): -0.136 fC at ff (limit 0.08; tt +0.005, ss +0.045, same runs): the low-threshold switches, which end the dead band that the specification's 30 ps cannot carry, are kept where this row of the pump's own misses; at ff the loop itself locks with -0.017 fC and phase_error_agreement 0.34 ps (doc/failures/pump-charge.md, attempts 23 to 26)
- ``pump_charge_135`` (missed): +0.224 fC tt, +0.313 ff (limit 0.08; ss +0.073, same runs): as pump_charge_090, the low-threshold pmos carries more channel charge at the top of the window (attempts 17 to 26)
- ``pump_charge_window`` (missed): 0.256 fC tt (0.45 V), 0.194 ss (0.45 V), 0.397 ff (0.45 V) (limit 0.08, same runs): the ends of the window as in pump_charge_045 and pump_charge_135
- ``pump_charge_ends`` (missed): 0.905 fC at ff, 125 C, OUT 0.45 V (limit 0.6; signoff sim of bench charge on commit 8cc0c50, extracted pump with the dummy switches, OUT held by the filter cell); every other corner and temperature end meets it (0.194 to 0.495 fC); the dummies that meet phase_error_agreement at the lock point take up little charge at 0.45 V, where the low-threshold switches' own gate charge leaves -0.605 fC with no current flowing (ideal-OUT bench, attempt 25); the best drawn figure is 0.780 fC without the dummies on the ideal-OUT bench (doc/failures/pump-charge.md, attempts 23 to 26)

.. end generated open

Outside sign-off, ``make crossings`` runs each block's shortest testbench with process, passives, supply and temperature moved apart (doc/crossings.rst), with the pump from its extracted layout as in sign-off. The PFD, charge and pump benches were run on commit 8cc0c50, with the pump's dummy switches and the charge bench's OUT held through the filter, and the others on commit 9852ac3, before the LDO and bias changes of the fourth build's repairs. Every row of the ring, drift, PFD, pump, LDO, window, filter and bias benches is met at the four crossings: on the drawn pump pfd_skew reads -0.32 to 1.24 ps, the PFD's reset pulse 0.38 to 0.48 ns and the pump mismatch 0.011 to 0.385 %, and band_drift reads at most 3.0 ppm/us. The charge bench is not. Its window reads 0.756 fC with ff transistors at 1.71 V and 125 C with low passives, at OUT = 0.45 V, which also misses pump_charge_ends (0.6 fC): the charge that the output switches' own gates leave in OUT at the bottom of the window. It reads 0.267 fC with ss transistors at 1.71 V and -40 C, where the standard switches' dead band read 1.69 fC, 0.194 fC at 1.71 V and 125 C with ss transistors and low passives, and 0.401 fC with ff transistors at 1.89 V and -40 C, each against 0.08 fC. These are listed with their reasons in the open items.

The jitter rows (``jitter_n8``, ``jitter_n15``) are estimates. The model integrates the CLK phase noise from 10 kHz to 31.25 MHz, with each source's noise taken from ``.noise`` runs of its block at the lock point and the ring's noise through its impulse sensitivity function. No transient noise simulation of the whole loop stands behind them.

Power
-----

The supply power in lock at 937.5 MHz (N = 15), split by block from current probes on each block's VDD pin in the lock deck, over the same judged cycles as the deck's total supply power.

.. begin generated power

==============================  ======  ======  ======
supply power (mW)               tt      ss      ff
==============================  ======  ======  ======
ring and LDO                    1.188   0.871   1.614
clock buffer with its CLK load  1.049   1.039   1.057
divider                         0.1264  0.1185  0.136
PFD and pump                    0.674   0.5489  0.8368
bias, window and filter         0.4249  0.3439  0.5282
sum of the blocks               3.462   2.921   4.172
whole loop (lock deck)          3.462
==============================  ======  ======  ======

At every corner the sum of the blocks is within 0.00 % of the lock deck's own supply power (row ``power_gap``), which the lock deck measures at every corner and the row ``power`` judges at tt.

.. end generated power

Feedback loops
--------------

Every negative feedback loop of the IP is opened by Tian's method at a 0 V probe in a copy of the netlist, beside an unbroken copy whose operating point agrees within 0.001 uV (bench ``loops``, clean-clone CI run of commit 535b136, extracted pump, the other blocks from their schematics, at both temperature ends of tt, ss and ff). The pump's loops are run in all four switch states at OUT = 0.45, 0.60, 0.90, 1.20 and 1.35 V with the bias block's current and 1.25 times it, and the LDO at five levels of VCTRL from 0.45 V to VHI + 50 mV with the ring's measured mean current and conductance (bands 0 and 15) and with the same current from an ideal sink. The table gives each loop's least margins over those points and where they occur, the range of the crossover at each run's least phase margin, and the least low-frequency loop gain. The limits are 45 degrees and 10 dB, and 60 dB for the pump's regulators.

.. list-table::
   :header-rows: 1

   * - loop
     - least phase margin (deg)
     - least gain margin (dB)
     - crossover (MHz)
     - least DC loop gain (dB)
   * - pump source regulator
     - 77.7 (ss, 125 C, both switches off, OUT 1.35 V)
     - 13.3 (ff, -40 C, UP on, OUT 0.45 V, 1.25 x bias)
     - 8.2 to 24.1
     - 70.5 (ss, 125 C, OUT 1.35 V, 1.25 x bias)
   * - pump sink regulator
     - 83.0 (ff, 125 C, UP on, OUT 0.45 V)
     - 13.1 (ff, -40 C, DN on, OUT 0.90 V, 1.25 x bias)
     - 11.3 to 31.1
     - 72.3 (ff, 125 C, OUT 0.45 V, 1.25 x bias)
   * - pump idle-node buffer
     - 51.5 (ff, 125 C, UP on, OUT 1.35 V)
     - 11.9 (ff, -40 C, UP on, OUT 1.35 V, 1.25 x bias)
     - 20.8 to 69.3
     - 91.8
   * - LDO, ring as load
     - 70.3 (ff, -40 C, VCTRL 0.671 V, band 0)
     - 18.5 (ss, -40 C, VCTRL 0.831 V, band 0)
     - 36 to 162
     - 18.1
   * - LDO, ideal sink as load
     - 62.8 (ff, -40 C, VCTRL 0.671 V, 0.226 mA)
     - 14.0 (tt and ss, -40 C, VCTRL 0.86 and 0.83 V, band 15's current)
     - 87 to 223
     - 29.2
   * - LDO offset reference
     - 71.1 (ff, -40 C)
     - none (the phase never reaches -180 degrees)
     - 137 to 288
     - 31.6
   * - bias V/R loop
     - 62.6 (ff, -40 C)
     - 14.3 (ff, -40 C)
     - 18.8 to 39.8
     - 55.5

The constant-gm core of the bias block is a positive loop. Its loop gain lies at -180 degrees from DC, and its largest magnitude at any frequency is 0.566 to 0.633 (at most 0.8 allowed), its low-frequency value, largest at ff, 125 C.

LDO regulated range
-------------------

The LDO holds VREG at VCTRL + V_OS while its pass device has room. The loop's window ends at VHI + 50 mV, and the LDO regulates beyond it at every supply, so the whole window is regulated. Above the regulated range the pass device drops out, VREG follows VDD instead of VCTRL, V_OS falls and the oscillator's gain falls with it. The table gives the top of the regulated range as the VCTRL where dVREG/dVCTRL falls below 0.9, and the headroom VDD - VREG at VHI + 50 mV, over tt, ss and ff transistors at each supply with the ring's band-15 current as the load (scratch DC sweeps of the LDO schematic in 5 mV steps, on commit 0e188d5 with the LDO of this build).

.. list-table::
   :header-rows: 1

   * - VDD
     - temperature
     - VDD - VREG at VHI + 50 mV
     - top of the regulated range
     - VDD - VREG there
   * - 1.71 V
     - -40 C
     - 0.182 to 0.185 V
     - 1.315 V
     - 0.083 to 0.087 V
   * - 1.71 V
     - 125 C
     - 0.174 to 0.177 V
     - 1.275 to 1.295 V
     - 0.098 to 0.116 V
   * - 1.8 V
     - -40 C
     - 0.207 to 0.211 V
     - 1.395 to 1.400 V
     - 0.087 to 0.093 V
   * - 1.8 V
     - 125 C
     - 0.199 to 0.203 V
     - 1.360 to 1.375 V
     - 0.105 to 0.119 V
   * - 1.89 V
     - -40 C
     - 0.232 to 0.236 V
     - 1.480 V
     - 0.090 to 0.096 V
   * - 1.89 V
     - 125 C
     - 0.225 to 0.229 V
     - 1.445 to 1.460 V
     - 0.108 to 0.122 V

The lowest top is always that of ff at 125 C. The regulated range ends 62, 86 and 110 mV above VHI + 50 mV at 1.71, 1.8 and 1.89 V. At VHI + 50 mV, V_OS stays within 10 mV of its value at VMID at every point. At 1.71 V the window's top of 1.35 V lies above the regulated range, so a loop that sits between the top of the range and 1.35 V has a lower oscillator gain.

Control logic
-------------

``sevtile_ctrl`` is taken through the PDK's stock OpenROAD flow on sky130hd (flow/run.sh). It is timed at the slow Liberty corner (ss, 1.60 V, -40 C) and the fast one (ff, 1.95 V, -40 C), each with a 5 % derate. REF is constrained at 62.5 MHz and FB at a 3.1 ns period, 10 % above band 0 at VMID at ff and -40 C divided by 8, which is the fastest FB that the logic counts. The figures are those of the same run's flow testbench.

.. begin generated logic

=================================  =========
routed control logic               value
=================================  =========
standard cells, taps included      1196
cell area                          9484 um2
core area                          19526 um2
violations after detailed routing  0
worst setup slack, slow corner     +0.391 ns
worst hold slack, slow corner      +0.589 ns
worst setup slack, fast corner     +2.239 ns
worst hold slack, fast corner      +0.105 ns
=================================  =========

.. end generated logic

Tuning curves
-------------

.. image:: tuning_curves.png
   :alt: frequency against VCTRL for the 16 bands at -40 and 125 C

Frequency against VCTRL for every band at tt, -40 and 125 C, from bench ``ring`` of the run that gave the figures above (schematic netlists; 0.45 V, VMID and 1.35 V in every band, and the top of the LDO's tracking range in bands 0, 7 and 15). ``make ring-curves`` draws the same plot from seven VCTRL points a band.

Lock transient
--------------

.. image:: lock_transient.png
   :alt: REF to FB offset and VCTRL of the whole transistor loop while it locks

The FB-minus-REF offset and VCTRL of the whole transistor loop at N = 15 and tt while it locks and takes a 0.5 ns reference step, with the pump from its extracted layout, from bench ``loop`` of the run that gave the figures above.

Phase noise
-----------

.. image:: phase_noise.png
   :alt: CLK phase noise by source at N = 15, tt

CLK phase noise by source at N = 15 and tt, from bench ``model`` of the same run. It is an estimate from simulated sensitivities and device noise.

Charge pump layout
------------------

.. image:: pump_layout.png
   :alt: layout of the charge pump

The drawing is made by ``make layout-plot`` from the GDS that ``make layout`` writes. The source side is at the top and the sink side at the bottom, with the amplifier cell on the left and the buffer cell on the right. The matched groups are common-centroid or interdigitated, each in its own guard ring, and all but the amplifier's current-source row end in shorted dummies.

.. begin generated layout

The drawn charge pump covers 11138 um2. Sign-off of the pump on its own (``signoff run signoff/pump.toml`` in the same run) ended PASS, with these checks of the drawing:

=====  ======  ===========================================================================
check  status  result
=====  ======  ===========================================================================
drc    pass    no violation
lvs    pass    126 devices and 8 ports match
pex    pass    1366 fF and 0 resistors of wiring in build/signoff/pump/netlists/pump.spice
=====  ======  ===========================================================================

.. end generated layout
