# Peak tap at slow, attempt 3: raised coupling corners on taps 5 to 7 alone, with a stage 1 unit more

Change: the two coupling corners of the detectors of taps 5, 6 and 7 doubled as in attempt 1, and one unit more in their stage 1 to win back their conversion at their own frequency; the other detectors unchanged.

Run: the dev copy of the conversion bench on the wake-up tone of attempt 1 at slow, and the conversion bench at tt, slow and fast; schematic.

Result: taps 5 to 8 read 133, 171, 175 and 170 mV on the wake-up tone, so tap 7 still reads 4.5 mV over tap 8. The spread was 2.02, 1.50 and 2.54 dB at tt, slow and fast (tap 5 at fast 87 mV against 115 mV before). Not kept.

Conclusion of the three: each detector's conversion falls across its own channel, so one below its channel converts a tone better than at its own frequency. At slow the channel grid sits 13% low (best frequency of tap 8 10.8 MHz, inside the untrimmed ±25% of the specification), the cascade then gives tap 8 only 0.45 dB more than tap 7 and 4.4 dB more than tap 6 at 12.5 MHz, and that is less than the advantage of those detectors below their channels. What makes tap 8 read highest there (attempt 2) lifts it at its own frequency over the 2 dB spread row, and what takes the advantage away (attempts 1 and 3) costs the top taps or tap 5 their conversion. A detector whose conversion is flat to well above its channel at slow would meet both rows and would need more current or one stage more in each detector.
