# loopfilter: degenerated pfet pair did not fit

The first resistor transconductor was a pfet pair with a diode-connected pfet in series with each source, with every well at vdd. At tt and 1.8 V the stack needed 1.48 V above the 0.32 V reference. The tail was left in triode with 5 mV across it, and it carried 0.57 nA in place of 3.3 nA. R came out at 274 Mohm instead of 50 Mohm. The degeneration was removed and the pair's wells were tied to the tail. The tail was set to 1.66 nA (a 2/16 device against three 2/8 diode units), which gives R of 47 to 49 Mohm at tt. A plain pair can deliver at most its tail current, so during acquisition the pump's 5 nA is not all carried by R and C2 takes the rest.
