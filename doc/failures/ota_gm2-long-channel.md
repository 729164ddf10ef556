# ota_gm2: no model beyond L = 20 um

## 1. Failure

Resized ota_gm2 decks with longer tails and degeneration stopped before any analysis and printed no figures.

## 2. Cause

The kit's nfet_01v8 and pfet_01v8 bins end at L = 20 um. For any longer instance ngspice reports "could not find a valid modelname" during parsing (checked at L = 20.5, 21, 24, 32, 40, 50 and 100 um, tt), and the run ends without an operating point. Widths up to at least 101 um per finger are accepted.

## 3. Fix

Fixed. A device longer than 20 um is drawn as a series stack of L = 20 um devices with a common gate, each with its own mismatch draw. ota_gm2's tails and degeneration halves are two-device stacks and gmc_bias's tail diode a four-device stack. Stacks do not scale like one long device in weak inversion, so every stack width was set at the operating point.
