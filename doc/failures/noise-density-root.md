# noise: the deck took the root of a density

The first noise deck (the plant tuned to 8 kHz by a secant on the output phase, then .noise at 8 kHz) printed
333 uV/rtHz at the input and 3.3 mV/rtHz at the differential output at tt, far above the budget, while the AC
gain in the same deck was 99.2 at 8 kHz.

Cause: ngspice's inoise_spectrum and onoise_spectrum are already spectral densities in V/rtHz. The deck took
their square root once more, so it printed sqrt(111 nV/rtHz) scaled to nV, and the input and output figures
differed by the root of the gain (about 10) instead of the gain (about 100). Searches for a replica pole or a
different operating point found nothing, because the circuit was never the cause.

Fix: the deck reads the two spectra as they are (`benches/noise.sp`, the lines under "Noise method"), and
`tests/test_noise.py` runs exactly those lines on a 50 kohm resistor, which must read 28.79 nV/rtHz at 27 C
within 1%; the same test shows that a method off by a factor of 2, one that squares the density and one that
takes its root are all rejected. `signoff sim signoff/buntune.toml noise --corner tt` (schematic) now prints
111.1 nV/rtHz at the input and 11.0 uV/rtHz at the output, a ratio of 99.2, the gain.
