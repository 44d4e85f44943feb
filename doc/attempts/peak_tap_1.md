# Peak tap at slow, attempt 1: both coupling corners of every detector raised

Change: the input coupling corner of every detector from BF/4 to BF/2 of its tap and the coupling to stage 2 from BF/6 to BF/3 (bias resistors of half the length), so that a detector converts less of a tone below its own channel.

Run: dev copy of the conversion bench with every detector fed the 12.5 MHz wake-up tone at the level that the tuning bench gives its tap at slow (1.34, 1.40, 1.51, 1.71, 2.10, 3.00, 4.73 and 4.99 mV for taps 1 to 8), and the conversion bench itself on the changed detector at tt, slow and fast; schematic. All three attempts were made on the detector of commit 65c6923, before its reset isolation moved to stage 2's gates. On that detector the same copy reads 179, 185, 176 and 170 mV at taps 5 to 8 against 176, 163, 165 and 157 mV in the wake-up bench at slow, so it ranks the same taps over tap 8.

Result: taps 5 to 8 read 119, 154, 166 and 165 mV, tap 7 still 0.6 mV over tap 8. The conversion spread rose to 3.9 dB at tt and 5.0 dB at fast, because the detectors of the top taps lost 2.8 to 4.7 dB at their own frequency (tap 1 at fast 59 mV against 101 mV). Not kept.
