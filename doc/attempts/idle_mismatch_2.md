# Empty taps under mismatch at slow, attempt 2: a wider sampling switch with a dummy

Change: ref4 back at 0.4 V below VDDA. The NMOS sampling switch from 0.3 to 1.2 um wide, so that ENVN follows ENVP four times faster where the switch is in weak inversion, and a 0.6 um NMOS with source and drain on ENVN, driven by reset_b, which takes back the half of the switch's channel charge that lands on ENVN at release.

Run: the idle bench at slow with its 30 mismatch samples and the hold bench at fast (`signoff sim signoff/tiacs.toml idle --corner slow`, `... hold --corner fast`), schematic, with the first try at the bias cell's copy and sink (2 by 2 and 0.75 by 4 um; doc/notes.md, Detector, third design).

Result: ENVP - ENVN stayed within 0.06 mV at release in the runs read (nominal, samples 15 and 19), and the hold bench read 0.27 mV at fast against 0.31 mV. But at slow taps 7 and 8 still fell after release: the nominal circuit read 0.48 mV, and every sample 0.53 to 1.48 mV. A probe of tap 8 showed ref4 still settling at release, about 0.23 mV high, with a time constant of about 0.16 us. Kept, with attempt 3.
