# Static phase error of the first transistor loop

## Cause

The first lock at tt (loop bench, schematic netlists) settled with FB 33.4 ps ahead of REF, against the 30 ps of the specification, while the pump's DC mismatch at the locked VCTRL of 0.94 V predicts only -0.03 ps. A deck with the PFD driving the pump, REF and FB from identical 50 ohm sources and the pump output held at 0.94 V showed two causes. The UP switch gates of the pump (a 4 um PMOS and a 1 um NMOS on each of UP and UPB) load the PFD more than the DN gates (2 um and 1 um), so UP rises 9.3 ps after DN for coincident inputs. With the PFD's own output edges the pump also puts about +0.6 fC a cycle into VCTRL with both pulses on together, where the charge bench, driven by kit inverters, reads +0.05 fC at 0.9 V. The remainder in the loop comes from the divider's FB edge, whose FB-to-DN delay varied by 9 ps from cycle to cycle.

## Attempts

1. Dummy PMOS gates (2 um) on DN and DNB to equalise the loads. DN then rose 5.5 ps after UP, but the net charge stayed at 0.6 fC a cycle, so the loop would have moved further from zero. Taken out.
2. PFD output inverters three times wider. The net charge per cycle rose to 1.17 fC, because the sharper gate edges couple more charge through the switches. Taken out.

3. Equal transmission-gate switches on UP, UPB, DN and DNB (a 2 um PMOS and a 1 um NMOS each) with half-size dummies, so every line carries the same gate, and the PFD and charge benches loaded by and driven from the real pump and PFD (doc/failures/pfd-pump-load.md). pfd_skew is now 1.0 ps at tt with the pump as load. In the first clean-clone sign-off run on the offset ring and the re-centred filter, the loop read 34.7 ps at tt, 40.7 ps at ss and 19.2 ps at ff. The pump's net charge with the real PFD is still +0.56 fC a pulse pair at 0.9 V (tt), which alone needs about 14 ps of offset, and at tt and ss the offset was still settling over the judged cycles (spreads of 16 and 9 ps).

## Status

Not fixed after three attempts. The row stays pending with its figures from sign-off. The charge that the switches take with the real PFD's edges (doc/failures/pump-charge.md) is the part to remove next.

## On the extracted pump

With the pump's extracted layout in the loop, the static phase error rose to 64.5 ps at tt and the loop missed its 50 ps lock window (signoff sim of bench loop at tt), because the switch gate lines and branch nodes of the drawn pump raised the net charge per pulse pair to +3.6 fC at 0.9 V. After the gate lines were reordered and shielded and the PFD's output stages were doubled (doc/failures/pump-layout-gate-lines.md), the clean-clone sign-off run locked at every corner with 38.3, 45.4 and 34.2 ps at tt, ss and ff. The row, met at tt and ff on the schematic pump, is missed at all three corners on the drawn pump. The next step is the switch placement that shortens UP1, UP2, DN1 and DN2.
