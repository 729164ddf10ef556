# flow: cell GDS of the platform fails Magic's licon.8a

The first layout of sar_trim was streamed by the flow's own merge step with the cell GDS that the
OpenROAD-flow-scripts platform sky130hd carries. Magic's full DRC of that 6_final.gds (sky130A tech file,
`drc style drc(full)`) gave 16 errors, all licon.8a (poly overlap of a poly contact under 0.08 um in one
direction), two in each of the eight clkdlybuf4s15_1 instances that the flow used as port buffers. The same
cell read from the platform's GDS alone gives the two licon.8a errors, and read from the PDK's own
sky130_fd_sc_hd.gds gives none, so the platform's copy of that cell differs from the PDK's. The kit's KLayout
deck (sky130A_mr.drc with feol, beol and offgrid) found nothing in either layout.

flow/config.mk now sets GDS_FILES to the PDK's cell GDS. The platform assigns GDS_FILES after the design's
configuration is read, so the setting needs make's override. After the change, Magic and the kit's KLayout deck
both report no error on 6_final.gds. Neither check is part of the flow bench, which judges the detailed router's
own violation count.
