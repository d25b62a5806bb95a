.. ==========================================================================
.. channel_layout.rst    Failures met while drawing the channel whole
.. ==========================================================================

Channel drawn whole
===================

1. Floorplan
------------

``layout/channel.tcl`` reads the six built blocks as subcells and joins them
with plain paint and vias. The injector sits in the lower left corner with the
TIA above it, placed so that CINJ's top plate lies right under FB. IN is then
one short fourth-metal line from the plate up to FB, a second-metal link from
FB to the input gate inside the TIA, and a third-metal line out to the left
edge. The follower and the discriminator stand to the right of the TIA at the
heights of TOUT and FOUT, so both are straight lines. The wake block lies under
them, with its control lines in a band above it, and the bias block lies on
top. Bias lines run down a column of tracks at the left edge, along a row of
tracks over the TIA and the follower, and down the gaps beside the blocks,
with a VSS track on each side throughout. Positions and pins are read from the
built cells each time, so the script follows the blocks as they change.

The supplies are fourth-metal trunks at both edges, joined by fifth-metal
straps. Six straps run the full width, and each block's VDD and VSS pins are
stacked up to a strap at their own height.

2. Failures met
---------------

2.1 Shared grid rounding
^^^^^^^^^^^^^^^^^^^^^^^^

*Failure.* With the drawing procedures moved to ``layout/draw.tcl``, the TIA
came out with the via1 and via2 arrays of its Rf column moved by 5 nm.

*Cause.* The shared ``rect`` rounds to the 5 nm grid, as the bias and
discriminator scripts did, while the TIA gave Magic its raw sums. One edge of
the column is a half step (14.1975 um), and the sum that makes it falls just
short of it in floating point. Tcl's ``round`` then goes down, while Magic's
own box rounds such a value up.

*Fix.* ``grid`` scales the value by 1 + 1e-12 before it rounds, so a half step
goes away from zero as in Magic. All four converted blocks then gave GDS equal
in every layer to the old ones.

2.2 The discriminator on a supply island
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

*Failure.* The first extraction of the channel did not match. The layout had
an extra net holding 19 PMOS bodies and 10 PMOS sources, and VDD lacked them.

*Cause.* The discriminator's VDD reached only the trunk at the right edge,
and no strap joined that trunk to the left one.

*Fix.* The straps of the injector, the wake block, the bias block and the
TIA's VDD were made to run the full width, with a via to the trunks at both
ends.

2.3 SLEEP shorted to SPEED
^^^^^^^^^^^^^^^^^^^^^^^^^^

*Failure.* The same extraction found SLEEP and SPEED on one net.

*Cause.* SPEED climbed from its pin on fourth metal to the highest band track,
and its riser passed through the via that takes SLEEP up at its own track in
the gap beside the TIA.

*Fix.* The band tracks were reordered so that SPEED's riser ends below
SLEEP's track.

2.4 HIT inside the ARM loop
^^^^^^^^^^^^^^^^^^^^^^^^^^^

*Failure.* There was no room for a via to third metal on the discriminator's
OUT pin.

*Cause.* ARM runs round OUT on third metal inside the block, 0.3 um from it.

*Fix.* HIT leaves on second metal to the block's right side and goes up to
third metal outside it.

2.5 Ports off the edge
^^^^^^^^^^^^^^^^^^^^^^

*Failure.* The first cell reached 0.25 um past its left edge, so the port
labels there did not lie on the outline of the LEF.

*Cause.* The fifth-metal straps reached half their width past the trunks.

*Fix.* The straps stop at the trunks' outer edges, and every wire that reaches
an edge is drawn to it exactly.
