# Conversion spread, attempt 3: nodes 1, 2, 2, 2, 3, 4, 5, 6 with the coupling in place

Change: with the stage 1 to stage 2 coupling in place, the detector bias moved to line nodes 1, 2, 2, 2, 3, 4, 5, 6, to raise taps 4 and 5, which read lowest.

Run: conversion bench, schematic, tt, in a copy of the bench.

Result: 4.5 dB at tt, worse than the 3.47 dB of attempt 2's nodes, so the bias went back to those.
