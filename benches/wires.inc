* ================================================================================================
* wires.inc   estimated wires between the blocks of XDUT
* ================================================================================================

* The schematic levels above the leaves hold no ideal element, so that the drawn top passes LVS.
* Decks on the leaves add the wire between them here instead, by the flattened net names of the
* poibias instance XDUT (NBG is its node NB). The macro configuration simulates the drawn top,
* whose extraction holds the real wires.
CWNBG   XDUT.NB        0     30f                               $ 100 to 200 um at 0.2 fF/um
CWPB    XDUT.XOPEN.PB  0     30f
