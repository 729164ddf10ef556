# vtoi: input device in triode at the top of the range

With the first circuit's fold diode (W/L = 20) and input device (W/L = 20), the input nfet had 0.017 V of VDS at vctrl = 1.4 V at ss, 1.7 V, 0 C (the first circuit itself had 0.015 V). The fold diode needed 0.89 V of VSG at 47 nA, and the input 0.61 V of VGS with its source at 0.79 V, where its threshold carries the body effect. The pair then stopped following vctrl before the top of the range, and the fold and pair were not in saturation at 1.4 V as required (DC sweep of bias, vtoi and trim_mirror, schematic).

The fold diode is now W = 100, L = 1 (W/L = 100), which lowers its VSG by about 0.12 V, and the input device W = 4, L = 2 (W/L = 2), which raises its VGS by about 0.07 V. The input keeps 0.16 V of VDS at vctrl = 1.4 V at ss_cold, 0.25 V at ss_hot and 0.29 V at tt (vtoi block bench).
