* esk_feed: estimated feed tree from one macro net to the four pairs

* Equal-length H tree on TopMetal1, 2 um wide: 0.009 ohm/um (0.018 ohm/sq) and about 0.08 fF/um
* over the routed metal below. Pairs are placed at a 130 um pitch, so the root sits at the macro's
* centre, the first branches end between pairs 0 and 1 and between pairs 2 and 3, and the second
* branches end over each pair's centre line, where the vias drop to the pair's Metal3 pin. Each
* segment is a pi: its resistance between two halves of its capacitance.

.subckt esk_feed ROOT F0 F1 F2 F3 VSS rtrunk=0.9

* trunk, 100 um from the macro pin or the clock receiver to the root (0.9 ohm)
XRT ROOT MID Rparasitic R={rtrunk}
XCT0 ROOT VSS cparasitic C=4f
XCT1 MID VSS cparasitic C=4f

* first branches, 130 um each
XRL MID LEFT Rparasitic R=1.17
XRR MID RIGHT Rparasitic R=1.17
XCL0 MID VSS cparasitic C=10.4f
XCL1 LEFT VSS cparasitic C=5.2f
XCR1 RIGHT VSS cparasitic C=5.2f

* second branches, 65 um each, with the via stack down to the pair
XR0 LEFT F0 Rparasitic R=0.59
XR1 LEFT F1 Rparasitic R=0.59
XR2 RIGHT F2 Rparasitic R=0.59
XR3 RIGHT F3 Rparasitic R=0.59
XCL2 LEFT VSS cparasitic C=5.2f
XCR2 RIGHT VSS cparasitic C=5.2f
XC0 F0 VSS cparasitic C=2.6f
XC1 F1 VSS cparasitic C=2.6f
XC2 F2 VSS cparasitic C=2.6f
XC3 F3 VSS cparasitic C=2.6f

.ends esk_feed
