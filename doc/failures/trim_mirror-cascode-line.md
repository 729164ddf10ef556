# trim_mirror: stacked pfet diode starves the copy

## 1. Failure

With the pfet diode built as a stacked diode (a cascode diode above the unit diode) and fed by an nfet copy of itot, ibr was 7% below itot at tt (benches/blocks/trim_mirror.sp, schematic).

## 2. Cause

Two pfet VSGs of about 0.8 V and 0.93 V left the bottom of the stack at 80 mV. The nfet copy that feeds it ran in triode at that VDS and passed less than its share.

## 3. Fix

Fixed. The cascoded nfet copy feeds a plain pfet diode of eight units, and the output cascodes take their gate from a separate stacked diode (eight units and their cascode) fed by an uncascoded nfet copy, whose accuracy does not matter. The output units keep 0.77 V across them. The copy's width (9.37 um against the diode's 10 um units) trims the DIBL error against the pfet diode's smaller VSD, and ibr is 1.0001 of itot (same bench).
