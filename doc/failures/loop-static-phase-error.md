# Static phase error of the first transistor loop

## Cause

The first lock at tt (loop bench, schematic netlists) settled with FB 33.4 ps ahead of REF, against the 30 ps of the specification, while the pump's DC mismatch at the locked VCTRL of 0.94 V predicts only -0.03 ps. A deck with the PFD driving the pump, REF and FB from identical 50 ohm sources and the pump output held at 0.94 V showed two causes. The UP switch gates of the pump (a 4 um PMOS and a 1 um NMOS on each of UP and UPB) load the PFD more than the DN gates (2 um and 1 um), so UP rises 9.3 ps after DN for coincident inputs. With the PFD's own output edges the pump also puts about +0.6 fC a cycle into VCTRL with both pulses on together, where the charge bench, driven by kit inverters, reads +0.05 fC at 0.9 V. The remainder in the loop comes from the divider's FB edge, whose FB-to-DN delay varied by 9 ps from cycle to cycle.

## Attempts

1. Dummy PMOS gates (2 um) on DN and DNB to equalise the loads. DN then rose 5.5 ps after UP, but the net charge stayed at 0.6 fC a cycle, so the loop would have moved further from zero. Taken out.
2. PFD output inverters three times wider. The net charge per cycle rose to 1.17 fC, because the sharper gate edges couple more charge through the switches. Taken out.

## Status

Not fixed. The row stays pending with 33.4 ps at tt. The fix to try next is at the pump's switches: equal UP and DN transmission gates with their charge cancelled (half-size dummy switches), then the PFD bench and the charge bench both loaded by the real pump.
