# chargepump: sink current high for the first microsecond

The net charge against phase error is not a straight line through the two sides. From 0.1 to 0.9 us of dn pulse the slope is 7.8 nA, and beyond 0.9 us it falls to the static 5.6 nA. The up side shows 5.5 nA. The most likely cause, not yet confirmed by probing the gate node, is this. While dn is low, the sink's drain sits at vss. When the switch closes, the drain steps up to vctrl and kicks the mirror gate through Cgd. The gate node recovers through the 5 nA diode with a time constant near 2 us, so the sink carries extra current until then. Near zero phase the small-signal gain is therefore about 1.6 times the static Ich.

This is not fixed in the first cut. A steering switch that keeps each source's drain at vctrl through a unity buffer while it is off, or a cascode on each source, would remove the kick. Until then the loop analysis must use the gain near zero phase, not the static current.

With the bounded-state detector every pulse lasts at least 3.4 us, longer than the recovery. The charge-against-phase bench at tt then gives 5.05 nA up and 5.23 nA down from its outer points, and the kick shows only as an offset of about -6 fC at zero phase (a static phase offset near 1.2 us).
