# trim_mirror: the replica started after the comparator's hold

With vctrl preset at vdd/2, the first whole-circuit cold start at ss_cold did not lock: the VCO clock gave no
edge from 0.55 ms to 11.25 ms, vctrl stayed at 0.85 V and the replica ran at 5.83 kHz (-27%). At that vctrl the
V-to-I gives about 0.73 of the current that ss_cold locks at, and the gate line pd came down from the supply
ramp at the sink's 0.64 V/ms, so the replica's tail diode and its bp common mode rose only at 1.65 ms. The
comparator's hold had ended at 1.62 ms, so the coupling capacitors carried the 1.1 V common-mode step onto gp
and gn, which sat 0.47 V above the comparator's vcm with the pfet pair cut off (the mechanism of
system-ss-cold-no-lock.md). The detector then waited for VCO edges that did not come.

Two things held pd up at power-up: the outputs' gates couple it to vdd, and the 5 pF on px went to vdd, so px
rose with the ramp and the follower held pd near px. The capacitor now goes to vss, which is the same AC ground,
and a small pfet from pd to vss with its gate on px conducts while px sits more than a threshold below pd. Locked,
px is about 0.6 V above pd and the pfet is off. In a 4 ms probe of the system deck at ss_cold pd now reaches
its level by 0.8 ms, the bp common mode is up at 0.8 ms, the first VCO edge after the hold comes at 1.73 ms
and the detector starts at 2.40 ms.
