Divider floorplan too small for the power grid
==============================================

The first run of the divider through the stock flow stopped in the power grid step with PDN-0185:
insufficient width (27.20 um) to add straps on met5. The floorplan had a 40 um die and a 30 um core, which
the divider's 21 cells fill to about a fifth. The platform's grid puts a pair of met4 and met5 straps on a
pitch of about 27 um with an offset of 13.6 um, and a 30 um core can't hold a pair.

The floorplan now has a 60 um die and a 50 um core. The spare rows take decap cells in the fill step, and
the run takes about 45 s.
