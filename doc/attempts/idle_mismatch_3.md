# Empty taps under mismatch at slow, attempt 3: faster ref4 at taps 7 and 8

Change: on top of attempt 2, the two ref4 units of the detectors on line node 8 (taps 7 and 8, wscale under 0.15) have two emitters each, and ref4's load is half as long, so ref4 keeps its level and settles with half the time constant. About 1 uA more at each of the two taps.

Run: the idle bench at slow with its 30 mismatch samples (`signoff sim signoff/tiacs.toml idle --corner slow`), schematic, with the same first try at the bias cell's copy and sink as attempt 2.

Result: the nominal circuit read 0.04 mV (0.07 mV from READY on), and 29 of the 30 samples 0.04 to 0.38 mV. Sample 4 read 0.57 mV at tap 7 (0.66 mV from READY on): its envelope rose 0.66 mV in the first 0.8 us after release and settled at 0.57 mV, where the other taps of that sample stayed within 0.09 mV. A probe of that tap found its offset loop still far from settled at release: stage 3's outputs 44 mV apart and stage 4's 90 mV, the loop filter still moving by 50 mV over the next 2 us, and the drift of stage 4's outputs reaching the rectifier's gates through the coupling (2.2 mV apart at release, 0.9 mV at 3.1 us), so the rectifier follows the higher gate. Kept; sample 4 needs an offset loop that settles within the reset at -40 C with that much offset, which these attempts did not change.

With the final bias cell (four-finger copy and sink, whose currents at slow sit about 16% under those of the first try) the fresh-clone sign-off run of 8cfe24e reads 0.12 mV nominal at slow (0.19 mV from READY on), and 26 of the 30 slow samples at most 0.5 mV; samples 15, 17, 28 and 29 read 0.53, 1.12, 0.93 and 0.66 mV, each at tap 7 or 8. In sample 17 ENVN still trailed ENVP by 0.34 mV at tap 7 when DET_RST fell, and the envelope rose to 1.18 mV after it. The row stays open with that figure.
