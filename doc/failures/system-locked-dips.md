# system: locked periods leave the 0.5% band with K_osc near 15 kHz/V

With the wider V-to-I the whole-circuit cold start at tt acquires by about 6 ms and holds vctrl at 0.834 V, but single replica periods at 10.9, 13.8, 13.9, 14.2 and 15.3 ms fall 0.6 to 1.2% from the reference, so the post script finds the frequency outside the lock band in the last periods and prints no lock time (`signoff sim signoff/buntune.toml system --corner tt`, extracted core). Over 11 to 16 ms the vctrl step at each reference edge is 4.5 mV rms (18 mV at most) and the period deviation 0.36% rms. The first V-to-I, in the same bench on a clean copy of the previous commit, locked in 9.77 ms with 2.1 mV rms steps and 0.11% rms deviation. The previous sizing of the new V-to-I (19 chain devices, 7.0 nA fixed) failed the same way at tt, ss_cold and ff_hot, with one or two periods 20 to 30% off where vctrl jumped by 0.15 to 0.2 V after a pump pulse of about 80 us.

At ss_hot the previous sizing locked in 6.77 ms. The final sizing at ss_hot held vctrl at 1.5 to 1.67 V from 2 to 7 ms with the replica at 10.2 kHz, the top of its range there, came down only after 8 ms, and ended 0.101% above the reference over the last 2 ms, just outside the 0.1% line. That is the acquisition into the top of the range of the design review's D2 (the detector released before the VCO clock is valid), which a wider V-to-I makes longer, because the top now lies 27% above 8 kHz at ss_hot instead of below it.

The V-to-I raised K_osc at the tt lock from about 10 to about 15 kHz/V, the value that the loop's pump and filter are meant to be sized for. The locked-state disturbances are those of the note pfd-system-period-dips, whose cause is still open, and at the higher loop gain each disturbance becomes a larger step in frequency and a larger phase error for the next comparison. The remedy lies in the detector, pump and loop filter (the detector held in reset until the VCO clock is valid, C1 preset to mid-range, and the loop margin at the largest K_osc of the lock budget), not in the V-to-I, and it has not been made.

The disturbances were traced to the trapezoidal rule, which made the detector's release node ring inside a long time step and cut a clear short (pfd-release-ringing.md). The system deck now integrates with Gear's method, and on the final netlist every period after lock stays in the 0.5% band at all four corners (lock 5.5 to 8.1 ms, clean-clone `.ci/run` of 14f2e64).

