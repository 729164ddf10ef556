# comparator: stage 3 inputs pulled below ground at ff and 70 C

Once stage 2 had its cross-coupled loads back and ran at 1 uA, the test-mode output at ff_hot switched 1.33 us before the falling zero crossing (comparator_test testbench, schematic). The stage 3 inputs cp and cn swung 0.9 V peak to peak and averaged 0.18 V, well below vcm, because a saturated stage 2 pulls its off side close to ground while its on side rises only a little. Their lowest level fell below ground, where the reset switches turn on with the gate at 0 V, and the stored level leaked away during every half period.

Two changes keep cp and cn above ground. A pair of anti-parallel diode-connected nfets across each of the stage 1 and stage 2 outputs limits the difference to about one threshold. The stage 3 inputs are now stored at the level of the stage 3 mirror node m3, about 0.15 V above vcm, with cp tied to m3 and cn tied to o3 while az1 is high. At ff_hot cp now averages 0.46 V, and the delays are 67 ns rising and 26 ns falling.
