# Channel placement at slow, attempt 3: a second rectifier pair on stage 3

Change: successive detection in part. A second rectifier pair (8 by 0.5 um, two npn units in its tail) reads stage 3's outputs through 100 fF and rhigh bias resistors of 150 kohm / wscale to ref4, with its own reset switches on the gates, and feeds ENVP through 300 kohm (rppd, 576 um) beside a 30 kohm path that DET_RST closes for acquisition. Stage 3 limits only at a level higher by the gain of stage 4 (near 6 at tt), so the second pair keeps rising with level where the first has stopped, and a tone at the own channel, which the cascade gives 2.5 to 4 dB more than a neighbour, should keep some of that lead in the envelope.

Run: the placement bench at slow (`signoff sim signoff/tiacs.toml placement --corner slow --samples 0`, one thread, 581 s of CPU time) on the third detector with the second pair; schematic detectors on the fixture, cascade with section 3 extracted.

Result: 5 of the 8 tones read highest at their own tap, against 3 of 8 in attempt 1. Margins over the best other tap: tone 1 +4.93 dB, tone 2 -0.69 dB (tap 1), tone 3 -0.66 dB (tap 1), tone 4 +0.71 dB, tone 5 -0.01 dB (tap 4), tone 6 +0.69 dB, tone 7 +0.35 dB, tone 8 +0.82 dB. The second pair weighs a third of the first, so the envelope still follows the limited stage 4 for most of its value; a full successive detector (a rectifier on every stage, weighted alike) would be needed to carry the cascade's lead through. The pair adds about 14 uA over eight taps (estimated from its two tail units a tap, not measured) and was not run through the other rows (conversion at fast, weak tone, idle, mismatch), so it is not kept; 5 of 8 at slow is the best figure of the three attempts.
