# pfd: a weak start node glitched the clear

The first start circuit drove the clear gate's extra pull-up and series pull-down straight from the node that its
NOR gate pulls up through one 5 nA unit. In the charge-against-phase bench at tt, with the detector released one
period earlier than in the run before, the detector at +10 us gave -33.7 fC instead of +16.9 fC. The clear rose,
fell after one 0.7 us step and rose again, and the output moved by -0.5 mV on its 100 pF in that step. The clear
gate's switching coupled through the gate overlap into the starved node, which dipped and let the clear glitch.

The node (now ready) is sensed by a gate with its own 5 nA pull-up and buffered by a full-strength inverter, and
only the buffered run reaches the clear gate and the loop filter. The same bench then gives +16.8 fC at +10 us and
a monotonic curve from -40 to +40 us.
