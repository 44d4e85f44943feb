# Conversion spread, attempt 2: nodes 1, 2, 2, 3, 4, 4, 5, 5 with more units at the top

Change: detector bias from line nodes 1, 2, 2, 3, 4, 4, 5, 5, two npn units in stage 4 and three a stage in the detectors of taps 1 and 2 (cells/core.sp and cells/section.sp, dunits). This is the bias the detector still has.

Run: conversion bench, schematic, tt, slow and fast, in a copy of the bench during the redesign.

Result: 1.0, 0.6 and 1.75 dB at tt, slow and fast, within 2 dB. The coupling between stage 1 and stage 2, added afterwards to cancel stage 1's own offset under mismatch (the idle envelope of three samples read -107 to +52 mV without it), put a high-pass at BF/6 between the stages and loaded stage 1 with its bias resistor. The sign-off run of commit e7e16f6 then gave 3.47, 2.56 and 4.40 dB.
