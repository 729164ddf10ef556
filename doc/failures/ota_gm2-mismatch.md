# ota_gm2: Gm mismatch of the small cell

## 1. Failure

Thirty copies of ota_gm2 in one deck with the kit's mismatch (schematic, tt, seed 1, inputs at vcm, outputs held at vcm) gave a Gm sigma of 1.58% per OTA, against 0.4% allowed for each of the four OTAs that set f0.

## 2. Cause

A 1 mV threshold step on single devices at tt gave the sensitivities in the table below, so the degeneration (W = 1.4 um, L = 8 um) and the input pair were the main terms, ahead of the tails.

| Device | Gm per mV of threshold | Share of Gm sigma |
|---|---|---|
| one degeneration device | 0.73% | 1.04% |
| one input device | 0.72% | 0.60% |
| one tail unit (of ten) | 0.20% | 0.53% |

An input device's offset moves its source, and with it the degeneration's VGS, like an input common-mode shift (see ota_gm2-common-mode-sensitivity), so the pair counts as much as the degeneration.

## 3. Fix

Fixed. The tails are stacks of two L = 20 um devices (21.3 um wide for three units, 28.35 um for four, 18 times the former area), the degeneration halves are stacks of two W = 5.3 um, L = 20 um devices, and the input pair is W = 8 um, L = 20 um. Gm is 309.6 nS at the 85 nA operating point as before and stays within 0.26% over ±90 mV. The same deck (python3 benches/mismatch/ota_gm2.py, schematic) gives 0.410%, 0.373% and 0.267% with seeds 1 to 3, which is 0.351% over the 90 copies.

Open. The larger degeneration advances the phase of Gm by 10 mrad at 8 kHz against −0.5 mrad before, and the filter's Q fell from 4.95 to 4.50 and its gain from 39.89 dB to 39.14 dB (tuned bench, tt, schematic). A 15 x 15 um MIM capacitor from each input to its source cancelled the phase advance in AC, but the supply-ramp transient of the replica then took 235,000 Newton iterations in its first millisecond against 1,100 and the tuned bench did not finish in 15 minutes, so it was removed. The Q is to be restored through ota_gm4.
