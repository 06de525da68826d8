The slice
=========

Every Elvane row cell is drawn on the kit's own standard-cell site, so that it abuts
sg13g2_stdcell cells and OpenROAD places and routes it with the stock ihp-sg13g2 platform.
A cell is one row high, or two for a CML cell whose outputs would otherwise run too long,
its width is a whole number of sites, and it carries the same supply rails and NWell as the
kit's cells. On top of that it carries one thing the kit
cells lack, the VBN bias track on Metal3, which joins a row of CML cells by abutment.

The values below are held in ``elvane/slice.py`` (micrometres, origin at the cell's
lower left corner). The project's tests read the kit on every run and compare them with
the CoreSite of the standard-cell LEF, the routing pitches of the technology LEF, the
rails and NWell of sg13g2_inv_1 and sg13g2_dlhq_1, and the DRC rule values of the kit's
rule deck.

.. list-table::
   :header-rows: 1
   :widths: 18 30 27 25

   * - Item
     - Value
     - Follows
     - Reason
   * - Site
     - CoreSite, 0.48 um by 3.78 um
     - CoreSite in the kit's standard-cell LEF
     - rows mix with kit cells
   * - Cell height
     - 3.78 um for every CML cell, whole rows for larger cells
     - CoreSite
     - one row holds a pair, a tail and two rppd loads
   * - Cell width
     - a whole number of sites (steps of 0.48 um)
     - CoreSite
     - placement grid
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD), across the whole cell
     - rails of sg13g2_inv_1
     - abutment joins the rails without a step
   * - NWell
     - from y = 1.75 um to 0.39 um above the top edge, 0.24 um past each side edge, tied to VDD
     - NWell of sg13g2_inv_1
     - a kit cell may stand on either side
   * - N+ Activ near a side edge
     - below y = 1.28 um within 0.55 um of the edge
     - NW.d (0.31 um) against the kit's NWell, which starts as low as y = 1.595 um (sg13g2_dlhq_1)
     - no kit neighbour's NWell comes within NW.d
   * - EXTBlock near a side edge
     - at least 0.61 um from the edge
     - EXTB.c (0.31 um) against pSD, which kit cells draw up to 0.30 um past their edge (sg13g2_ebufn_2, sg13g2_slgcp_1)
     - rppd bodies may sit next to any kit neighbour
   * - EXTBlock near the rails
     - at least 0.49 um above the VSS edge and 0.13 um below the VDD edge
     - EXTB.c against pSD, which every kit cell draws 0.18 um past its VSS edge and stops 0.18 um short of its VDD edge
     - a flipped row of kit cells may share either edge
   * - Bias track
     - VBN on Metal3, 0.30 um wide, centred on y = 1.89 um, across the whole cell
     - kit cells have no Metal3
     - joins by abutment, and the middle line stays put when a row is flipped
   * - Signal pins
     - Metal1 or Metal2 inside the cell, centred on the kit's tracks (Metal1 every 0.42 um in y, Metal2 every 0.48 um in x, offset 0)
     - PITCH and OFFSET in the kit's technology LEF
     - the router reaches them like kit pins
   * - Differential pins
     - the true pin and its complement on neighbouring Metal2 tracks, 0.48 um apart
     - Metal2 pitch
     - the pair stays close for the router
   * - Pin access
     - every signal pin has a place where a Via2 fits, clear of the bias track by the
       Metal3 spacing; a pin that lies under the track gets a second pin shape on its own
       wiring, off the track grid where need be
     - Via2 and Metal3 rules
     - the detailed router could not reach the buffer's outputs under the track

Outside the 0.55 um side band, N+ Activ only has to keep NW.d from the cell's own NWell,
which puts it below y = 1.44 um. The bias track lies halfway between the Metal3 tracks at
y = 1.68 um and y = 2.10 um, so the router loses both of those tracks over an Elvane cell.

Two-row cells
-------------

A two-row cell is a flipped pair of one-row slices sharing the VDD rail. Every figure is the
one-row figure mirrored about y = 3.78 um, so a one-row Elvane cell or kit cell abuts it in
either row, the lower one unflipped and the upper one flipped. The values are given by
``elvane.slice.frame(2)``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Two-row value
   * - Cell height
     - 7.56 um, SIZE of the width by 7.56 um on CoreSite in the LEF, SYMMETRY X Y
   * - Rails
     - VSS on Metal1 centred on y = 0 and y = 7.56 um, VDD centred on y = 3.78 um, each
       0.44 um wide across the whole cell; substrate ties under both VSS rails, an NWell tie
       under VDD
   * - NWell
     - from y = 1.75 um to y = 5.81 um, 0.24 um past each side edge
   * - N+ Activ
     - below y = 1.44 um or above y = 6.12 um, and within 0.55 um of a side edge below
       y = 1.28 um or above y = 6.28 um
   * - EXTBlock
     - 0.61 um from each side edge and 0.49 um from each VSS edge
   * - Bias track
     - VBN on Metal3, 0.30 um wide, centred on y = 1.89 um and y = 5.67 um, across the
       whole cell, the two joined inside the cell

The two VSS rails are joined by the level above, as the rails of every row are, and
extraction sees them joined through the substrate. The tiler places a two-row cell in a row
that is not flipped and takes the same sites of the flipped row above, and each of the
cell's bias tracks belongs to the CML run of its own row. signoff's abutment check lays the
two-row cells side by side and beside stacked one-row cells, the upper one flipped.

Example
-------

Take an Elvane cell 9.60 um wide (20 sites) at x = 0 in a row, with a kit sg13g2_inv_1
(1.44 um, three sites) abutting its right edge at x = 9.60 um. The two VSS rails meet at
y = 0 and the two VDD rails at y = 3.78 um, both 0.44 um wide, so they join into one
rail. Both NWells start at y = 1.75 um and reach 0.24 um past the shared edge, so they
overlap into one well from x = 9.36 um to 9.84 um. The inverter's pSD reaches 0.07 um
into the Elvane cell, to x = 9.53 um. An rppd's EXTBlock in the Elvane cell ends by
x = 8.99 um, which keeps EXTB.c from that and from the 0.30 um of pSD that other kit cells
draw past their edge. Any N+ Activ of the Elvane cell between x = 9.05 um and the edge
stays below y = 1.28 um. The bias track ends at x = 9.60 um, because the inverter has no
Metal3. That is allowed only at the end of a CML run, and the tiler checks that every run
starts at a bias cell, meets another by abutment or lies under the lane's VBN spine on
Metal4.

The same holds with the inverter flipped, or on the left edge, because the kit's well
plan is the same on both sides of sg13g2_inv_1.

Kit cells beyond the two neighbours
-----------------------------------

Abutment is judged against signoff's default kit cells and against sg13g2_inv_1 and
sg13g2_dlhq_1, and the values above were set against the last two. The slice tests
(``pytest tests/test_slice.py``) also place every cell of the kit's standard-cell GDS
beside the slice, flipped and unflipped, on either side. For EXTBlock they also place
every kit cell as a flipped row above and below the slice, at every site. The N+ Activ and
EXTBlock rules keep NW.d and EXTB.c from all of them. The side figure for EXTBlock was first 0.38 um, set against sg13g2_inv_1 and
sg13g2_dlhq_1 alone, and that test showed twelve kit cells whose pSD reaches up to
0.30 um past the side edge. The figure is now 0.61 um, and the keep-outs at the rails
were added after the review of that change (see the design review).
A run of ``elvane.slice.kit_clearance`` over all kit cells, made while writing this
page, found the nearest NWell 0.398 um from the N+ Activ area (sg13g2_dlhq_1 and
sg13g2_slgcp_1).
