# flow: fast corner timed with the slow corner's pin loads

The flow's final report extracts the routed block once and reads the SPEF for both corners in one OpenROAD
session. In that session every net keeps the total load computed with the slow view, whose input pins are
about 11% lighter than the fast view's. On the first routed layout the reset net behind place13 (15 RESET_B
pins) carried 0.0654 pF at the fast corner in the flow, against 0.0710 pF with the fast view alone. The flow's
worst hold slack (a removal check on code[2]) was therefore 0.1064 ns at the fast corner, while OpenSTA with
the fast view alone, on 6_final.v and 6_final.spef with flow/constraint.sdc, gave 0.1155 ns. The slow corner
and the fast setup slack agreed to within 1.2 ps.

flow/corners.tcl runs after the final report, reads the SPEF again for each corner and writes the worst setup
and hold slack of each to 6_corners.rpt, which the flow bench reads. Those figures agree with the one-corner
OpenSTA runs in every printed digit (0.1 ps). The bench still compares them with the flow's own metrics and fails on a gap over 25 ps.
