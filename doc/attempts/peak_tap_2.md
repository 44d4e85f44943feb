# Peak tap at slow, attempt 2: a fourth unit in stage 4 of tap 8's detector

Change: stage 4 of tap 8's detector from three units to four, which raises the cap that stage 4's swing at the tap's frequency sets on a strong tone at slow.

Run: the dev copy of the conversion bench on the wake-up tone of attempt 1 at slow, and the conversion bench at tt, slow and fast; schematic.

Result: on the wake-up tone tap 8 reads 194 mV over tap 6's 185 mV, so the tone's own tap reads highest. Tap 8 also reads higher at its own frequency (209 mV at tt, 198 mV at slow), and the conversion spread rose to 2.36, 2.54 and 2.00 dB at tt, slow and fast against 2 dB. Not kept.
