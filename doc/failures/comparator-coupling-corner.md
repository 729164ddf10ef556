# comparator: coupling corner too high

With a single 0.42/16 resistor device and a 0.5 nA replica, the coupling corner was 38 Hz at tt against a limit of 10 Hz. The resistor conducted about ten times more than the W/L ratio to the replica predicted. The replica fingers are 8 um wide and the resistor 0.42 um, and the narrow-width shift of threshold changes the current ratio. Each resistor is now four 0.42/16 devices in series, and the replica current has been cut to about 0.1 nA. The corner is now 6.5 Hz at tt.
