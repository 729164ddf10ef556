# comparator: test path decided early at ff and 70 C

With 0.13 pF storage capacitors between the fast stages, the test-mode output at ff_hot switched 0.5 us before the rising zero crossing and 1.3 us before the falling one, while tt and ss_cold stayed within 0.2 us. Zero crossings taken stage by stage showed each storage node switching ahead of its driving stage by up to 1 us. The floating nodes behaved like a high-pass filter near a few hundred hertz. Stage 2 also had cross-coupled loads, and its 0.3 V swing per side pulled cp and cn far enough below the reset level to turn the reset switches slightly on during each half period.

The storage capacitors were raised to 1 pF, and stage 2 now has diode loads only, which keeps its swing inside the reset switches' off range. Every switch was lengthened to L = 1 um. At ff_hot the rising and falling delays are now 80 ns and -69 ns (comparator_test testbench, schematic). Pseudo-resistors on the storage nodes were also tried, and they were removed again because their rectification at the 0.1 V swing made an offset of several mV.
