# noise: the deck took the root of a density

The first noise deck tuned the plant to 8 kHz by a secant on the output phase and ran .noise at 8 kHz. At tt it
printed 333 uV/rtHz at the input and 3.3 mV/rtHz at the differential output, far above the budget, while the AC
gain in the same deck was 99.2 at 8 kHz. Searches for a replica pole or a different operating point found
nothing, because the circuit was never the cause.

ngspice's inoise_spectrum and onoise_spectrum are already densities in V/rtHz, and the deck took their square
root once more. Input and output therefore differed by the root of the gain instead of the gain. The deck now
reads both spectra as they are (the lines under "Noise method" in `benches/noise.sp`), and `tests/test_noise.py`
runs exactly those lines on a 50 kohm resistor, which must read 28.79 nV/rtHz at 27 C within 1%. The same test
shows that a method off by a factor of 2, one that squares the density and one that takes its root are each
rejected. `signoff sim signoff/buntune.toml noise --corner tt` on the schematic now prints 111.1 nV/rtHz at the
input and 11.0 uV/rtHz at the output, a ratio of 99.2.
