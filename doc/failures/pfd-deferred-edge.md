# pfd: an edge during the clear was held until the release

In the bounded-state detector the set path of each flip-flop stays open for about 10 us after its clock rises. A clock edge that arrived while the clear was asserted was therefore not lost, as in a standard detector, but registered when the clear was released. With the VCO 10 us behind the reference at tt, dn was then set after every release and stayed asserted until the next reference edge, so the detector read +10 us as about -115 us and pumped down.

The clear now also pulls the set window node high through a pfet in series with the clock's own pull-up. An edge that arrives during the clear is dropped, and the charge-against-phase bench gives +42 fC at +10 us and +194 fC at +40 us.
