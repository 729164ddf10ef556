# cmfb: replica bp loop not measured

## 1. Failure

benches/blocks/cmfb.sp found about 87 degrees on the filter bp, filter lp and replica lp loops at tt (schematic). For the replica bp loop its gain-crossing measurement failed, so the bench printed a meaningless worst value and failed.

## 2. Cause

The replica bp node carries the negative conductance, and the start-up kick capacitor loaded rbp_p alone. The asymmetry coupled the injected common mode into the differential mode, which is unstable about the operating point.

## 3. Fix

Fixed. An equal MIM capacitor (xkickn) now loads rbp_n, and the cross-coupled pair returns its own tail current through a mirrored load, so the replica bp loop is symmetric and carries no extra current. ota_gm1's loads moved onto the bp control line, which no break at the biquad ports can open, so the bench builds the filter periphery from the leaf cells with that line split. The four loops show at least 69 degrees at tt, ss_cold and ff_hot (schematic, blk_cmfb).
