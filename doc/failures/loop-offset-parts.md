# Parts of the loop's static offset

The loop bench prints its locked offset in three parts, each signed as FB minus REF at the PFD's input pins and taken over the same 32 judged cycles, so that they add up to phase_error_ps. The pump's output current comes from ngspice's own `.probe` on the pump's OUT pin, which reaches top-level instances only, so the lock deck carries the analog top expanded by one level under the names that ngspice gives it when it flattens `xdut` (sevtile/decks.py). The circuit netlists are unchanged, the probe works on the extracted pump that sign-off substitutes, and the deck's accepted points stayed at 157014 at tt.

| figure | definition | meaning |
|---|---|---|
| offset_pump_ps | DN rise minus UP rise at the pump's inputs (50 % points), less the pump's net output charge per cycle over I_CP | the lead at the pump's inputs at which the pump would deliver no net charge in the loop, the loop's counterpart of bench `charge` |
| offset_skew_ps | REF pin to UP rise minus FB pin to DN rise | the PFD's skew with the divider's FB edge, at coincident edges |
| offset_rest_ps | phase_error_ps less the other two, which is the pump's net output charge per cycle over I_CP | charge that the rest of VCTRL takes: leakage, or C1 still moving |

I_CP is the mean of the pump bench's source and sink currents at the locked VCTRL. pump_net_charge_fc, pump_lead_ps, pin_skew_ps and pump_own_charge_fc (the net charge less I_CP times the lead) are printed beside them. The net charge per cycle rises by 0.055 fC per ps of lead near lock (55 uA), not by I_CP times the lead, because the pump's own charge also changes with the lead (held case below, two leads, 5 ps step), so the pump part is exact only where the net charge is small.

## Result at tt

`signoff sim signoff/sevtile.toml loop --corner tt` (extracted pump, other blocks schematic, 20 ps step) read:

| figure | tt |
|---|---|
| phase_error_ps | -25.25 |
| offset_pump_ps | -16.24 |
| offset_skew_ps | -3.86 |
| offset_rest_ps | -5.15 |
| pump_net_charge_fc | -0.211 |
| pump_lead_ps | -21.39 |
| pump_own_charge_fc | +0.664 |
| icp_locked_ua | 40.91 |
| vctrl_locked_v | 0.9105 |

The charge bench's 16 ps is the pump's own part. Of the 9 ps beyond it, about 5 ps come from the FB edge at the PFD's pin and about 4 ps from a slow drift of the ring at the start of the deck, on which the judged cycles still sit. Neither is in a block bench. The lock VCTRL adds about 1 ps to the pump's own part, and the deck's 20 ps step moves the split between the parts by about 1.5 ps.

## Cause

### The FB edge at the PFD's pin

In the loop the FB pin is driven by the divider's PFD buffer through the top's estimated wire load cw_fbpfd (5 fF), which neither the PFD bench nor the charge bench carries. Its edge at the pin is 141 ps from 10 to 90 % with a slow upper half (50 to 90 % in 95 ps), against the 99 ps that the PFD bench reads without that load. REF in the loop deck is the bench's own pulse with 100 ps ramps, which is 80 ps from 10 to 90 %, while the PFD, charge and glitch benches use 100 ps from 10 to 90 %. With the edges coincident, as in lock, FB then reaches DN 5.3 ps later than REF reaches UP (tt, 2 and 5 ps steps agree within 0.1 ps, and the skew stays within 0.05 ps over 12 cycles). The PFD bench measures its skew with REF 3 ns ahead of FB and reads -0.14 ps at tt, and its own aligned edges give REF to UP 466 ps and FB to DN 468 ps.

The runs below split the 5.3 ps (scripts/offset_parts.py, case `divider`, the whole top with the ring, clkbuf and divider running and FB from the divider, 5 ps step, tt).

| case | skew (ps) |
|---|---|
| as in the loop deck | -5.3 |
| REF with 100 ps from 10 to 90 % | -4.2 |
| cw_fbpfd left out | -3.6 |
| REF 0.57 to 1.15 ns ahead of FB | -3.1 to -3.3 |
| FB from a 50 ohm source like REF's, edges coincident (case `held`) | -1.2 |

The same case read -6.45 ps at ss and -4.50 ps at ff.

### The ring's floating band plates

The deck starts from an operating point at which the bottom plates of the band capacitors that are switched off sit where the DC solution puts them, about 0.18 V at tt in band 3, where C12, C13 and their copies in the other two stages are off. Once the ring runs, they are pumped up through the off switches' junctions over microseconds (0.29 V after 2.3 us and still rising), so the load on the ring falls and the ring speeds up at a fixed VREG. A run with the PFD held off from the loop's start state (case `--drift`, tt) holds VCTRL at 0.9117 V and VREG at 1.2307 V within 0.3 mV, while FB rises from 62.505 MHz at 0.16 us to 62.639 MHz at 2.33 us. The clkbuf's input bias and the LDO's offset filter node stay within 0.2 mV. Over the judged cycles (1.8 to 2.4 us) the FB frequency rises by 3.2e-4 in 0.77 us, so the loop must lower VCTRL by 0.27 mV/us to hold 937.5 MHz. That is 4.4 uV a cycle on the 48 pF of the filter, or 0.21 fC a cycle, which is the net charge that the probe reads (-0.211 fC). In the lock deck VCTRL and VREG fall together at that rate with V_OS constant at 319.04 mV, and the offset still creeps from -26.4 ps at 1.5 us to -25.0 ps at 2.4 us. The model's settling count cannot see this, since its ring has no such node. The rest part, -5.15 ps, is this drift, and at the measured slope of 0.055 fC per ps it holds the offset about 3.8 ps away from where the loop would settle.

At ff (band 6, one plate pair off in each stage) the same run reads a rise of 6.1e-5 over the judged cycles (1.5 to 2.0 us), worth about 0.05 fC a cycle or 1.1 ps at I_CP. At ss the run started 0.7 % away from 937.5 MHz, because V_OS there was guessed, and it read 3.3e-4 in 0.38 us over the judged cycles. That rate would need about 0.5 fC a cycle, which is more than the ss offset leaves over, so the ss figure stands only as a sign that the drift is largest there.

### The pump's own part and the neighbours on VCTRL

The scratch cases give the lead at the pump's inputs at which the net charge is zero, from two leads and so without the I_CP linearisation (tt, lock VCTRL 0.9105 V unless stated).

| case | what the pump sees | zero-charge lead (ps) |
|---|---|---|
| held, 0.900 V, 5 ps step | OUT held by an ideal source, REF and FB from equal 50 ohm sources | -15.6 |
| held, 5 ps step | the same at the lock VCTRL | -17.0 |
| held, 20 ps step | | -17.3 |
| filter, 5 ps step | the real filter and wire load in place of the source, VMID held | -16.8 |
| window, 5 ps step | and the window's ladder and comparators on VCTRL | -16.8 |
| ldo, 20 ps step | and the LDO, ring, clkbuf and divider running, FB still from a source | -17.4 |
| ldo, 5 ps step | one lead, with the held case's slope | -17.0 |

VCTRL moving during the pulses and the buffer's lag behind it take 0.2 ps off the zero-charge lead. The comparators' and the ladder's load on VCTRL adds nothing to 0.01 ps, and the LDO's input with the ring and divider running gives it back (0.2 ps at 5 ps, 0.6 ps at 20 ps, within the scatter of the 20 ps runs). The lock VCTRL of 0.9105 V against the charge bench's 0.9 V adds 1.4 ps, because the pump's net charge changes steeply with VCTRL there (doc/failures/pump-charge.md). VDD and VSS are ideal sources in every bench, so the supply couples nothing between blocks, and that candidate was not run.

### The deck's time step

At the lock deck's 20 ps step the skew reads -3.86 ps, and over the last 60 cycles it drifts from -2.6 to -4.2 ps while the 5 ps runs hold it to 0.05 ps. The crossings of the FB edge are interpolated on that step, so the pump and skew parts of the loop bench are good to about 1.5 ps, and only their sum, the pins' offset, is judged.

## Fix

1. Drive the FB pin like REF. The divider's PFD buffer must be sized for the load that it sees in the top, cw_fbpfd included, and the PFD bench must carry that load and judge its skew with REF and FB coincident, as they are in lock. Both are outside the loop bench. The load alone is 1.7 ps at tt, and the edge shape and the coincidence about 2 ps more.
2. Give the loop deck's REF the 100 ps (10 to 90 %) edge of the other benches: the ramp of vrefsrc in benches/loop.sp and the stepped source's edge (step.reference_source from sevtile/decks.py), and the power deck's REF_EDGE. This is 1.1 ps at tt. It was not changed here, so that the figures above belong to the bench as run.
3. Start the loop deck with the off band plates at their settled level, by setting them in `.ic` from an open-loop run at the corner, or judge the deck only once the pump's net charge per cycle is below a bound. The offset at tt should then fall by about 4 ps, to about -21 ps at the 20 ps step.

The largest part, the pump's own 17 ps, is the switch charge described in doc/failures/pump-charge.md, which belongs to the pump's switch drive and not to the loop.

## Runs

Scratch runs use `build/venv/bin/python scripts/offset_parts.py` with the extracted pump from sign-off's netlist, for example `--vctrl 0.9105 --vos 0.3134 --band 3 --icp 40.91 --cases divider --offsets=-24 --max-step 5p --cycles 14 --judged 12` and `--vctrl 0.9118 --vos 0.3172 --band 3 --icp 40.91 --cases held --drift 2500`. Each case takes 1 to 8 minutes of one ngspice thread. ss and ff were run for the skew and the drift only, and the loop bench itself only at tt.

## After the fixes

Fixes 1 to 3 are applied: the divider's PFD feed is sized for cw_fbpfd and bench `pfd` carries that wire (edge_fb_ps 102.6 at tt against REF's 100.1), REF has 100 ps from 10 to 90 % in every deck, and the open band plates start at their settled level. Two more came with them: the drive's pull-up of 1.1 um (doc/failures/pump-charge.md, attempt 14) and REF's 5 ps corners on the judged edges (doc/failures/loop-deck-time-step.md). The loop bench then read (extracted pump, other blocks schematic; tt from `signoff sim signoff/sevtile.toml loop --corner tt`, ss from `python -m sevtile.loop` with the ss header and the same cells, both with corners on every REF edge):

| figure | tt | ss |
|---|---|---|
| phase_error_ps | -1.86 | -16.59 |
| offset_pump_ps | -0.54 | -2.29 |
| offset_skew_ps | -0.51 | -1.15 |
| offset_rest_ps | -0.81 | -13.16 |
| pump_net_charge_fc | -0.033 | -0.467 |
| offset_spread_ps | 0.73 | 3.25 |
| phase_error_gap_ps | 1.83 | 16.63 |
| model_step_error_pct | 3.10 | 6.75 |

At tt the offset over the judged cycles holds within 0.1 ps of its mean from 84 cycles after the loop closes on, so the judged cycles sit on the settled offset. At ss they do not. The judged mean moves from -31.4 ps 68 cycles after the close to -21.4 ps at 102 and -16.6 ps at 136, and VCTRL falls all the while (0.8344 V at 0.3 us, 0.8320 V at 2.4 us, 0.5 mV/us over the judged cycles), which needs the -0.47 fC a cycle that the rest part carries. The ring keeps speeding up at a fixed VCTRL. The band plates at ss sit much lower in the plate run (their lowest point -0.18 to -0.33 V over its last four cycles at 125 C, against about -0.01 V at tt), and the deck moves them up by that much, so the plates' start is the first suspect. That was not run apart. The pump and skew parts at ss add to -3.4 ps, which is where the offset would settle if the drift stopped.
