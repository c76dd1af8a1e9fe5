* esk_feed: estimated feed tree from one macro net to the four pairs

* Equal-length H tree on TopMetal1, 2 um wide: 0.009 ohm/um (0.018 ohm/sq) and about 0.08 fF/um
* over the routed metal below. Pairs are placed at a 136 um pitch, so the root sits at the macro's
* centre, the first branches end between pairs 0 and 1 and between pairs 2 and 3, and the second
* branches end over each pair's centre line, where the vias drop to the pair's Metal3 pin. Each
* segment is a pi: its resistance between two halves of its capacitance.

.subckt esk_feed ROOT F0 F1 F2 F3 VSS rtrunk=0.9

* trunk, 100 um from the macro pin or the clock receiver to the root (0.9 ohm)
XRT ROOT MID Rparasitic R={rtrunk}
XCT0 ROOT VSS cparasitic C=4f
XCT1 MID VSS cparasitic C=4f

* first branches, 136 um each
XRL MID LEFT Rparasitic R=1.22
XRR MID RIGHT Rparasitic R=1.22
XCL0 MID VSS cparasitic C=10.9f
XCL1 LEFT VSS cparasitic C=5.45f
XCR1 RIGHT VSS cparasitic C=5.45f

* second branches, 68 um each, with the via stack down to the pair
XR0 LEFT F0 Rparasitic R=0.61
XR1 LEFT F1 Rparasitic R=0.61
XR2 RIGHT F2 Rparasitic R=0.61
XR3 RIGHT F3 Rparasitic R=0.61
XCL2 LEFT VSS cparasitic C=5.44f
XCR2 RIGHT VSS cparasitic C=5.44f
XC0 F0 VSS cparasitic C=2.72f
XC1 F1 VSS cparasitic C=2.72f
XC2 F2 VSS cparasitic C=2.72f
XC3 F3 VSS cparasitic C=2.72f

.ends esk_feed
