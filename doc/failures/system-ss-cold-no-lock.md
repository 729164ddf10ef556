# system: no lock at ss_cold

From the cold start at ss_cold (1.7 V, 0 C) the replica oscillates (100 mV peak) but the loop drives vctrl to
1.69 V within 2 ms and stays there, with the replica at 9.81 kHz (+22.6%), so the detector never sees the
replica's clock often enough to pump down. The tuned bench, which reads the replica's sine directly, finds
8 kHz at vctrl 0.940 V at the same corner, so the resonator and the V-to-I are not the cause. The VCO
comparator is the likely one: after power-up its inputs sit up to 0.4 V above their rest level until the
coupling capacitors discharge, and at 1.7 V the pfet input pair has little headroom there. The comparator's
clock was not probed in that run; the case is open and the corner's rows stay pending.
