# Conversion spread, attempt 1: detector bias from line nodes 1, 2, 2, 3, 4, 4, 5, 6

Change: each detector took its tail bias from a line node nearer the top than its own section's, so its current fell more slowly than the section's (cells/core.sp, VBD of each section). Before this, with detector k on node k, the envelope of a tone 10 dB below full scale fell from 78 mV at tap 1 to 53 mV at tap 4, because the load resistors of the low taps carry their own capacitance.

Run: conversion bench, schematic, tt, in a copy of the bench during the detector's redesign (commit 4c7c49e and before).

Result: 3.9 dB spread at tt against 2 dB.
