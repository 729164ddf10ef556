# comparator: inverted clock-mode output

The slow path first had three inverters after the OTA, so out fell when inp rose through inn. The last inverter was removed, and the weak second inverter now drives the output select.
