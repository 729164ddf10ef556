# system: no lock at ss_cold

## 1. Failure

From the cold start at ss_cold (1.7 V, 0 C) the replica oscillated at 100 mV peak, but the loop drove vctrl to
1.69 V within 2 ms and stayed there, with the replica at 9.84 kHz (+23.0%). The tuned bench finds 8 kHz at
vctrl 0.94 V at the same corner, so neither the resonator nor the V-to-I was the cause.

## 2. Cause

A 4 ms probe of the system deck at ss_cold (vco, up, dn and the VCO comparator's gp, gn, vcm saved) showed the
VCO comparator giving two edges in the first 0.15 ms and none after. The bp common mode rises from 0 to
1.18 V between 0.5 and 1.0 ms, the coupling capacitors carry that step onto gp and gn, and the power-up clamps
stop conducting about 0.45 V above vcm, so gp and gn settled at 0.93 to 1.02 V. A ramp of gp and gn through the
coupling capacitors showed the pfet pair's tail reaching vdd near 0.93 V at ss_cold, where the pair's VSG at
2.5 nA is about 0.75 V. With no VCO edges, up stayed asserted and vctrl railed.

## 3. Fix

Three changes were simulated with the new block bench `benches/blocks/comparator_ramp.sp` (supply ramp, bp
common mode ramped to 1.1 V, 60 mV sine, clean 125 us periods counted from 1 ms):

- Low-threshold clamps (pfet_01v8_lvt) brought gp within range at ss_cold, but at ff_hot they conduct at
  rest and moved the coupling corner from 7 Hz to 3.3 kHz. Rejected.
- A weak-inversion restore device of about 50 nS could not follow the bp common mode, which rises at about
  2 V/ms in the system deck. Rejected.
- A timer (eight bias units in series charging 2.4 pF) holds gp and gn at vcm through two nfet switches for
  1.6 ms at ss_cold, 1.9 ms at tt and 2.3 ms at ff_hot, after which the clamps and pseudo-resistors take
  over. The release stores the signal of that instant as an offset, which is smaller than the amplitude and
  decays with the coupling corner. Kept.

With the timer, the comparator gives a clean clock from 1.2 to 2.5 ms at all three corners, the coupling corner
stays at 7.0 Hz (tt) and 6.7 Hz (ff_hot), and `signoff sim signoff/buntune.toml system --corner ss_cold` on the
schematic of commit 13c363a with only the comparator changed locks in 11.14 ms, with the VCO 0.058% from the
reference and 40.41 dB of gain. That run took 54 minutes on one core.
