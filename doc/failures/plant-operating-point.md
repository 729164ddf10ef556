# plant: operating points that held no working filter

Two operating points of the command benches were wrong in ways that the AC did not show by itself.

On mismatch sample 4 at 70 C, the trimmed bench's last operating point at 27 C, 1.8 V and vctrl = 0.9 V came out with 34.9 nA and 38.8 nA in the filter's and the replica's tail diodes, a trim ratio of 0.8998 at code 8, where the first operating point of the same run gave 78 nA in each and 1.0001 (`signoff sim signoff/buntune.toml trimmed --corner tt`, extracted core). The filter's common modes sat within 1 mV of their reference in both states. ngspice starts an operating point from the last solution it holds, and after the AC at 70 C and vctrl = 1.40 V it settled on a second state of the V-to-I's bias. The same die and conditions after a `reset` gave 77 nA and 1.0003.

At ss_cold the tuned bench's DC search failed gmin and source stepping at vctrl = 1.0769 V, and ngspice's own fallback, a 10 us transient, ends in no state of this circuit. A supply ramp transient as the fallback hit a singular matrix at its first step.

Every operating point before an AC or a current reading now starts from a reset session with every setting applied again, and tries in turn a DC search, a 3 ms transient from a supply step and a 4 ms transient from a 1 ms ramp. The state is read back and checked: the filter's bp and lp common modes within 50 mV of their reference, and ibf/ibr within 3% of (72 + code)/80. The bench fails and names the cause of every search when none passes. Tuned at ss_cold now takes its AC after the supply step (+1.85%, 40.26 dB, Q 5.05 on the cells of that day).
