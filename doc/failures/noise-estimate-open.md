# noise: the .noise estimate is far above the budget

The first noise deck (the plant tuned to 8 kHz by a secant on the output phase, then .noise at 8 kHz) reads
3.3 mV/rtHz at the differential output at tt, where the budget expects about 10 uV/rtHz. The AC gain in the
same deck is 99.2 at 8 kHz, yet the input-referred figure that ngspice prints is only ten times below the
output figure. The same result comes with the cross-coupled half of the replica removed, so the replica's
linearised unstable poles are not the cause, and with `.option noopiter`, so a different operating point is
not either. The source is open; the row stays on the pending list with the figure the deck prints.
