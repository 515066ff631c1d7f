Layout of the VCO tile
======================

``python3 -m opaltank.tile`` draws the VCO as one cell, ``vco``, from ``design/vco.toml`` to the plan of Floorplan
of the VCO tile: the kit's inductor2 PCell at the design's geometry, the blocks from their generators at the
plan's places, the leads, the routes, the tile's p-tap ring, the pins and the boundary. ``python3 -m opaltank.fill``
then runs the kit's own fill script on it in place. ``make gds`` writes both, ``build/tile/vco.gds`` before fill and
``build/gds/vco.gds`` after, and ``signoff/vco.toml`` names the latter as the cell's layout with density on.

.. image:: vco_tile.png
   :alt: the VCO tile, coil above, core, bank halves, varactors, tail mirror and routing channel below

The picture is rendered by ``python3 -m opaltank.picture build/gds/vco.gds doc/vco_tile.png`` (2026-12-24) with
the kit's layer properties; the fill and the fill border are left out of it.

Blocks
------

Every block of the plan is placed once, the right bank half and the OUTN varactor as mirror images of the left
ones, and the pairs mirrored about their own axes. The cells come from the same generators as the primitives that
``signoff/prims.toml`` signs off; only the bank halves' generator takes the design's ``half_side`` and
``quarter_side``. After routing, every label below the top cell is taken away, so that a route left open shows
in LVS; the coil keeps its own, by which the kit's LVS deck knows the inductor.

Tank nets
---------

The leads are two TopMetal1 strips, 20 um wide and 10 um apart, from the coil's port edge down to the NMOS pair's
bottom, and 2 um strips on to the OUTP and OUTN pins. Each pair's drain straps rise to the leads by three via
stacks from Metal3 to TopMetal1, each sized for the 4 mA of the tank routes (one column of ten Via3 and ten Via4
cuts and three TopVia1 cuts), drawn by ``route_mirrored`` so that the OUTN stack is the OUTP stack's mirror image.
The stacks sit in the upper two thirds of the straps, clear of the TAIL and VSS stacks below them.

The inner spine of each bank half's own net overlaps its lead, so the two meet on TopMetal1. The other net of each
half crosses the near lead to the far one on a TopMetal2 bridge 2 um wide: OUTN from the left half at the height
of the half's own OUTN bridge, continuing it, and OUTP from the right half's two far spines at the point image of
that height about the bank's middle row. The two crossovers are point images about the bank's middle on the axis,
not mirror images, because two mirror-image routes that cross the axis meet on it. Each crossover lands on its
lead through four TopVia2 cuts.

Each varactor's tank plate reaches its lead on a TopMetal2 bridge over the top of its bank half, with a TopVia2
cut on the outer column's near spine on the way. The two bridges are mirror images.

Supplies, TAIL and controls
---------------------------

The supplies and TAIL carry the core's current, 2.06 mA at the worst point of the full characterisation on the
schematic, sized for 2.5 mA by the router's current rules (``route.width_for`` and ``route.cuts_for``, from the
kit's technology LEF):

.. list-table::
   :header-rows: 1

   * - net
     - route
     - metal and width
   * - TAIL
     - the PMOS pair's source strap down to the mirror's drain strap, with a tie to the pair's well taps
     - Metal5, 1.25 um; 7 Via3 and 7 Via4 cuts at the strap, 7 Via2 at the mirror
   * - VSS
     - the NMOS pair's source strap down over the mirror to the channel's VSS bus, tied to the pair's taps and ring
     - Metal4, 1.25 um; 7 Via3 cuts at the strap
   * - VDD
     - two feeds from the channel's VDD bus up into the mirror's taps and ring, and a line on the TAIL line's mirror
       image from under the PMOS pair down to the mirror
     - Metal5, 0.63 um each feed
   * - VDD, VSS buses and pins
     - the channel's buses and the pins' lines
     - Metal4 and Metal3, 1.25 um

The PMOS pair's ringed cell joins its guard ring to the pair's own well taps on Metal2. The schematic puts the
pair's bulk on TAIL, so both sit on TAIL in the tile, and the guard ring's n-well is tied to TAIL rather than VDD.

Every other line comes down on Metal3 to its bus in the channel, 0.5 um wide or 1.25 um for VDD and VSS: B0 to B3
and VDD from each bank half's foot, VSS from the ptap of each half's inverters, VTUNE, VG and VSS from each
varactor, and the bias cell's four pins. IBIAS leaves the mirror's gate strap on Metal3 straight down to its pin.
The tile's p-tap ring meets VSS where the VSS pin's line crosses it.

Pins
----

Every port is a 2 um square on the tile's bottom edge, OUTP and OUTN on TopMetal1 and the others on Metal3, at
the places the floorplan's pin table gives. The boundary (prBoundary) is the plan's tile with a fill border of
200 um on the three sides away from the pins, so the pins stay on the edge.

Fill and density
----------------

``opaltank/fill.py`` runs the kit's ``scripts/filler.py`` in batch KLayout unchanged. The kit's macros fill only
inside the holes of EdgeSeal and keep no fill out of IND, so the script gets a working copy with a frame cell
that draws an EdgeSeal ring outside the boundary and the nofill layers over every IND shape; the frame cell is
deleted from the result.

The coil's no-fill octagon is 65059 um2, over half of the plan's tile of 121364 um2. The deck's global minimum
densities (35 % of Activ and of each of Metal1 to Metal5, 15 % of GatPoly, 25 % of each top metal) are taken over
the whole boundary, so on the bare tile the kit's fill can't reach them: Activ at 35 % would need 75 % of all
the area outside the octagon, blocks included. Four layouts were measured with ``run_drc.py --density_only``
(2026-12-24):

.. list-table::
   :header-rows: 1

   * - layout
     - boundary (um)
     - Activ
     - GatPoly
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
     - TopMetal1
     - TopMetal2
   * - no fill
     - 280.24 x 433.07
     - 3.01
     - 0.40
     - 2.98
     - 0.70
     - 1.66
     - 0.72
     - 2.51
     - 6.55
     - 13.12
   * - the kit's fill
     - 280.24 x 433.07
     - 16.48
     - 8.56
     - 18.46
     - 19.45
     - 15.18
     - 17.60
     - 18.04
     - 18.83
     - 28.82
   * - the kit's fill, 100 um border
     - 480.24 x 533.07
     - 31.67
     - 18.50
     - 34.14
     - 34.61
     - 30.40
     - 31.55
     - 31.76
     - 32.28
     - 37.02
   * - the kit's fill, 200 um border
     - 680.24 x 633.07
     - 37.51
     - 22.31
     - 40.11
     - 40.39
     - 35.71
     - 36.39
     - 36.51
     - 38.09
     - 40.91

Densities are in %. The layouts are ``python3 -m opaltank.tile --margin 0``, the same through ``python3 -m
opaltank.fill``, and ``--margin 100`` and ``--margin 200`` through fill. The tile takes the 200 um border, the
smallest of these in which every minimum holds; Metal3 is the closest, 0.71 points over its 35 %. No maximum
is near: Activ is at most 55 % and the metals 60 %. The border costs area, 430640 um2 against 121364, all of it
fill. A block that is placed where the chip's own fill meets the densities can be drawn with ``--margin 0``;
the tile signed off here is the finished one.

The leads as drawn
------------------

``python3 -m opaltank.tile --leads build/gds/vco.gds`` measures the path from the centre of the coil's LA pin to
each block's tap on the OUTP side, along the axes of the tank metal as the GDS draws it: the pairs at the middle
of their TopVia1 stacks on the lead, each bank column at the middle of its spine through the TopVia2 cuts of the
bridges, and the varactor at its plate's cuts. It weighs the paths by the same capacitances as the floorplan:

.. list-table::
   :header-rows: 1

   * - tap (OUTP side)
     - x
     - y
     - drawn path (um)
     - the plan's path (um)
   * - PMOS pair
     - -11.64
     - -17.59
     - 22.2
     - 25.9
   * - NMOS pair
     - -7.56
     - -53.07
     - 53.6
     - 57.4
   * - bank, left half, column 2
     - -24.19
     - -47.31
     - 64.5
     - 66.3
   * - bank, left half, column 1
     - -43.87
     - -47.31
     - 85.7
     - 86.0
   * - bank, right half, column 2
     - 37.31
     - -47.31
     - 107.6
     - 89.8
   * - bank, right half, column 1
     - 56.99
     - -47.31
     - 127.3
     - 109.5
   * - varactor, OUTP
     - -64.40
     - -11.94
     - 69.3
     - 75.0

The drawn lead, the longest weighted mean over the four tank states, is 65.0 um at code 15 and VTUNE 0.9 V,
against the model's 65 um and the plan's 63.5 um (2026-12-24). The right half's columns are reached over the
crossover and are longer than the plan's straight paths; the pairs' stacks and the varactor's bridge to the lead
are shorter. The drawn leads are within 10 % of the model's, so the inductor model stands.

Checks
------

On the tile as built by ``make gds``, ``signoff run signoff/vco.toml`` (2026-12-24) passes drc on the kit's full
deck with density on (no violation, no density rule missed) and lvs, where signoff hands a cell with an inductor
to the kit's KLayout deck: 213 devices and 10 ports match, the inductor2 among them as a three-terminal device.
``python3 -m opaltank.check build/gds/vco.gds`` judges each block's common-centroid groups inside its box on the
tile's own layout (both pairs, the mirror, each bank half's bits and the bank's bits over both halves, every one
within 0.5 nm), every gate in a closed tap ring and no n-channel gate over NWell. ``python3 -m opaltank.rules
build/gds/vco.gds`` finds no marker: LU.b and the wide-line spacings hold, and TM2.bR is set aside only between
the coil's own turns inside IND.

What is open
------------

Magic can't extract the kit's inductor2, so signoff's pex fails on the tile and every spec row, which a cell
with a layout is judged on its extracted netlist, gives no value. The project's own extracted netlist, with the
coil cut out and its model in place, is the next step; until then these items stand in ``signoff/pending``, and
the rows on the schematic are run with the layout set aside (Sizing attempts of the VCO, attempt 7). The sizing
study's extras leave out the extracted capacitance of the pairs and the bank halves, and with that capacitance
the top of the band fails.

Times
-----

On this machine, 2026-12-24: the tile is drawn in 3.0 s, filled in 4.9 s, and ``make check`` takes 4.1 s and
``make rules`` 0.3 s on it. In ``signoff run signoff/vco.toml`` its DRC took 20 s and its LVS 29 s.
