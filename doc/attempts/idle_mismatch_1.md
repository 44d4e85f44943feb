# Empty taps under mismatch at slow, attempt 1: rectifier bias level 0.5 V below VDDA

Change: ref4, the level of the rectifier's gates, 0.5 V below VDDA in place of 0.4 V (its rppd load a quarter longer), so that ENVP sits about 0.1 V lower and the NMOS sampling switch between ENVP and ENVN keeps more overdrive at 1.08 V and -40 C.

Run: the idle bench at slow with its 30 mismatch samples (`signoff sim signoff/tiacs.toml idle --corner slow`), schematic, with the first try at the bias cell's copy and sink (2 by 2 and 0.75 by 4 um; doc/notes.md, Detector, third design); and copies of tt samples 3 and 17 of the idle bench with ref4 alone changed, on the earlier bias cell.

Result: at tt, samples 3 and 17 read 0.35 and 0.26 mV, against 1.18 and 0.55 mV before, and ENVN no longer trailed ENVP at release. At slow the nominal circuit read 4.39 mV, against 0.41 mV before, and the 30 samples 2.7 to 19.4 mV: at taps 7 and 8 ENVP fell by up to 4.4 mV (nominal) and 18 mV (sample 7) over about 1.5 us after release. Why ENVP fell with ref4 at 0.5 V was not probed. Not kept.
