# comparator: test decision offset set by the coupling network

Ten mismatch samples of the comparator_test testbench at tt (schematic, seeds 1 to 10) gave decision offsets from -0.69 mV to +2.50 mV, with a sigma of 0.86 mV, against 0.05 mV. The fast path crossed within a few ns of gp - gn on every sample. The error is a DC difference between gp and gn, which is already present in the operating point before test_en rises. Both nodes sit about 25 mV below vcm, so a few pA flow through each pseudo-resistor chain, and mismatch between the two sides turns that current into a different drop. The source of the current and the mismatched device were not isolated further. The difference stays without the fast path (2.3 mV on seed 10 in the operating point with the fast path disconnected), and about the same with the power-up clamps or the restore switches also removed.

The fast pair is held at vcm during autozero, so it never sees this difference. With the difference subtracted (path_offset_mv in the testbench), the same ten samples give a sigma of 0.043 mV and a worst case of -0.081 mV. A second draw of ten (seeds 20001 to 20010) gives 0.79 mV sigma for the coupling network and 0.037 mV for the path, so over all twenty the path's own offset has a mean of -0.018 mV and a sigma of 0.039 mV.

This is not fixed. The leakage path into gp and gn has to be found and the drop made small against 0.05 mV, or the coupling network itself has to be included in the autozero.
