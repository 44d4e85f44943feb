# Channel placement at slow, attempt 1: faster offset loops at every tap

Change: the offset loop filter of every detector cut by a third (taps 2 to 8 from 0.47, 0.5, 0.65, 0.68, 1.3, 1.0 and 1.3 pF to 0.31, 0.33, 0.43, 0.45, 0.87, 0.67 and 0.87 pF), as tap 1's was cut to 0.3 pF, so that each loop takes more of a tone below its own channel off the chain and the detector favours its own channel.

Run: the placement bench at slow (`signoff sim signoff/tiacs.toml placement --corner slow --samples 0`, one thread, 936 s of CPU time) on the third detector with the changed filters; schematic detectors on the fixture, cascade with section 3 extracted.

Result: 3 of the 8 tones read highest at their own tap, as on the unchanged third detector at slow (3 of 8, every margin within 0.06 dB of these, placement bench in a make test of fdbe4e2). Margins over the best other tap: tone 1 +3.45 dB, tone 2 -1.12 dB (tap 1 reads it higher), tone 3 -1.04 dB (tap 1), tone 4 -0.21 dB (tap 3), tone 5 -0.11 dB, tone 6 -0.11 dB, tone 7 +0.15 dB. At slow every detector reaches its limit near 10 dB below full scale, because its single rectifier follows the limiting stage 4, so a tap one channel off reads within a fraction of a dB of the own tap, and the cascade's 2.5 to 4 dB between neighbours does not reach the envelopes. A faster loop moves the corner of each detector but not the limit. Not kept.
