# Channel placement at slow, attempt 2: rectifier coupling corner raised to BF/4

Change: the bias resistors of the rectifier pair's gates cut from drop4 x 375 kohm / wscale to 63.7 kohm / bscale, so that the 100 fF coupling from stage 4 to the rectifier turns its corner at BF/4 of the tap, as the detector's input does, and a tone a channel or more below the own channel reaches the rectifier weaker.

Run: the placement bench at slow (`signoff sim signoff/tiacs.toml placement --corner slow --samples 0`, one thread) on the third detector with the changed resistors; schematic detectors on the fixture. Before it, a copy of the detector bench fixture at tap 1 with the 12.5 MHz wake-up tone, and the conversion bench at tt and fast, on the same change.

Result: the placement bench gave no figure: the detector run at the nominal level found no operating point at slow (gmin and source stepping failed, then "Transient op failed, timestep too small"). The earlier runs had already ruled the change out: the lower resistors load stage 4 (its output swing at fast fell from 792 to 589 mV peak to peak) and the conversion spread rose to 2.4 dB at tt and 4.8 dB at fast, against 2 dB; the wake-up contrast at slow fell to 3.36 dB. Not kept.
