Floorplan of the VCO tile
=========================

The tile holds the coil and, below its port edge, the core, the bank, the two varactors and the tail mirror at the
sizes of ``design/vco.toml``. The core sits on the tile's axis right under the coil's ports, the bank is split into
two halves beside it and the varactors lie outside the bank, so that the leads from the coil's ports to the tank's
taps stay short. Every tank block is mirror-symmetric about the axis with OUTP and OUTN exchanged; the varactors'
bias, which carries no tank current, stands apart on the left. The tile drawn to this plan is described in Layout of
the VCO tile. The coordinates below are written by ``python3 -m opaltank.floorplan`` (2026-12-24), which builds each
block with its generator, places it and checks the plan, and ``tests/test_floorplan.py`` holds this document's
tables to that output.

Coordinates
-----------

All coordinates are in um. The origin is the middle of the coil's port edge, which is the origin of the kit's
inductor2 PCell, x runs to the right and y runs up into the coil. The PCell is placed unrotated at the origin, so
its LA pin (OUTP) lies left of the axis, from x = -13.05 to -1.05, and LB (OUTN) right of it, from 1.05 to 13.05,
both on TopMetal1 from y = -1 to 1. The PCell's bounding box runs from (-140.12, -1) to (140.12, 280.24), 1 um
below its IND outline where the port strips end. Every other block lies below y = 0.

Blocks
------

Each box is the generator's bounding box at the design's sizes, built with klayout.db as ``opaltank/build.py``
builds it, and the cell column names the cell that gave it. The coil's box is its IND outline. A block marked
mirrored is drawn mirrored about its own vertical axis.

.. list-table::
   :header-rows: 1

   * - block
     - cell
     - left
     - bottom
     - right
     - top
     - mirrored
   * - coil, IND outline
     - inductor2 PCell
     - -140.12
     - 0.00
     - 140.12
     - 280.24
     - no
   * - PMOS pair
     - ``ringed_n_xpair_pmos_cc_w3950_f40_l130``
     - -20.09
     - -39.58
     - 20.09
     - -3.00
     - yes
   * - NMOS pair
     - ``ringed_p_xpair_nmos_cc_w4375_f24_l130``
     - -12.62
     - -72.23
     - 12.62
     - -41.58
     - yes
   * - bank, left half
     - ``bankhalf``
     - -58.73
     - -106.50
     - -22.45
     - -3.10
     - no
   * - bank, right half
     - ``bankhalf``
     - 22.45
     - -106.50
     - 58.73
     - -3.10
     - yes
   * - varactor, OUTP
     - ``varpmos_w2900_f20_l250_c16500``
     - -85.65
     - -47.42
     - -60.84
     - -3.09
     - yes
   * - varactor, OUTN
     - ``varpmos_w2900_f20_l250_c16500``
     - 60.84
     - -47.42
     - 85.65
     - -3.09
     - no
   * - tail mirror
     - ``ringed_n_mirror_pmos_r60_k4_w4875_l300``
     - -51.86
     - -131.62
     - 51.86
     - -108.50
     - no
   * - varactor bias
     - ``tunebias``
     - -125.65
     - -133.85
     - -95.85
     - -58.85
     - no
   * - p-tap ring, outer edge
     - 
     - -87.65
     - -151.83
     - 87.65
     - -1.00
     - 
   * - p-tap ring, inner edge
     - 
     - -86.65
     - -150.83
     - 86.65
     - -2.00
     - 
   * - tile
     - 
     - -140.12
     - -152.83
     - 140.12
     - 280.24
     - 

The core's two pairs are stacked on the axis, the PMOS pair nearest the ports because it carries the larger share
of the core's capacitance. Each pair is drawn by ``opaltank/prims/pairs.py`` in its own ring and placed mirrored,
because the generator puts OUTP's strap right of the pair's axis while LA, which carries OUTP, is on the left.
The bank halves and the varactors have their tops level with the PMOS pair's, about 3 um below the coil, and the
tail mirror is centred on the axis 2 um below the lowest of them. Below the mirror a routing channel holds one
Metal4 bus a net, 2 um apart, in the order VSS, VDD, B3, B2, B1, B0, VTUNE and VG from the top. The varactors' bias
(``tunebias``: the VG divider of two rhigh 2 um wide, 32.35 and 4.41 um long, its 10 um cap_cmim and VTUNE's 26 um
decoupling cap_cmim) stands outside the ring on the left, 8 um clear of it for its four lines down to the
channel, with its foot level with the channel's top.

Blocks are 2 um apart, more than the 1.80 um of NW.b1 between wells on different nets. Every block's origin lies
on the 0.41 um pitch of the Metal2 to Metal5 tracks, so that the router's wires meet the blocks' pins on tracks;
the pairs and the mirror, centred on the axis, are the exception, and their routes start from via stacks.

The coil's keep-out
-------------------

The SG13G2 Layout Rules, section 6.12 Inductors, ask that the inductor be completely enclosed by the IND layer,
with its connection points touching the IND edge. The kit's inductor2 PCell draws IND, PWell:block, NoRCX and the
nofill layers of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 on one octagon 30 um beyond the outer
turn, from (-140.12, 0) to (140.12, 280.24) with its bottom flat from x = -58.04 to 58.04. The rules name no
distance from IND to other devices. At the octagon's edge the coil's PWell:block ends, where PWB.c (0.62 um to
NWell), PWB.e (0.31 um to N+Activ) and PWB.f (0.24 um to P+Activ) apply. The plan keeps the tile's p-tap ring
1 um outside the octagon and every block 3 um outside it, and nothing but the leads crosses into it.

Guard rings and substrate taps
------------------------------

Every block brings its own rings: each pair and the tail mirror their ringed cell (a p-tap ring on VSS round the
NMOS pair, n-well rings round the PMOS pair and the mirror), each bank switch cell its tap rings, joined along its
column by the bank's VSS straps, each varactor a p-tap ring on VSS round its bias resistor, and the bias cell a
p-tap ring round its two resistors. The PMOS pair's ringed cell joins its guard ring to the pair's own well taps;
in the tile both sit on TAIL, the pairs' bulk in the schematic. The tile adds a p-tap ring on VSS, 1 um wide and
1 um outside the blocks and the channel, whose top runs from y = -1 to -2 between the coil and the blocks. No tap
lies inside the octagon, whose PWell:block leaves no p-well to tie. The leads and the bank's and varactors'
TopMetal2 bridges cross the ring's top.

The bank
--------

``opaltank/prims/bank4.py`` draws the bank as one column of 15 switch cells, 17.10 x 278.55 um. On the axis that
column would sit below the core, with the capacitance-weighted centre of its taps some 200 um from the ports, so
the tile splits the bank into two halves, one on each side of the core. The halves are drawn by
``opaltank/prims/bankhalf.py`` as the cell ``bankhalf``, which measures 36.28 x 103.40 um as built by ``python3 -m
opaltank.build signoff/prims.toml bankhalf`` (2026-12-24). The cell is
the left half, with 2 columns of 5 switch cells. The table gives the bit of each cell, rows counted from the
bottom and the outer column first.

.. list-table::
   :header-rows: 1

   * - row
     - outer column
     - inner column
   * - 5
     - bit 3
     - bit 3
   * - 4
     - bit 1
     - bit 2
   * - 3
     - bit 0
     - bit 0
   * - 2
     - bit 2
     - bit 1
   * - 1
     - bit 3
     - bit 3

Bits 3 and 2 use the unit cell, bit 1 a half unit and bit 0 a quarter unit, so each half holds 4, 2, 1 and 0.5
units and the two halves of the tile hold the bank's 15.

.. list-table::
   :header-rows: 1

   * - bit
     - switch cell
     - MIM side
     - switch
     - cells in a half
   * - 3, 2
     - ``swcell_s5300_w12000_f4_l130``
     - 5.3 um
     - 12 um in 4 fingers
     - 4, 2
   * - 1
     - ``swcell_s3845_w6000_f2_l130``
     - 3.845 um
     - 6 um in 2 fingers
     - 2
   * - 0
     - ``swcell_s2805_w3000_f2_l130``
     - 2.805 um
     - 3 um in 2 fingers
     - 2

Each smaller unit keeps a whole unit's divider and pull-downs on its switch nodes, so at half or a quarter of the
unit's MIM area its off capacitance is larger for its size and its step falls short of its share: 6.4 % for the half
unit at 3.745 um and 14.2 % for the quarter unit at 2.65 um. The sides come from ``half_side`` and ``quarter_side``
of ``design/vco.toml`` [bank], chosen from a sweep of sides in steps of 50 nm as those at which each step is its
share of the unit's. The table gives the runs of the switch cell's bench (``switch.bench``, the deck of the prims
row swcell_rf) on the cells' schematics at tt and at ss, -40 C, 1.08 V, from a scratch script that is not kept in
the project (2026-12-24):

.. list-table::
   :header-rows: 1

   * - cell
     - step at tt (fF)
     - against its share
     - step at ss, -40 C, 1.08 V (fF)
     - against its share
   * - unit, 5.3 um
     - 17.26
     - 1
     - 19.23
     - 1
   * - half, 3.745 um
     - 8.08
     - 0.936
     - 9.04
     - 0.941
   * - half, 3.845 um
     - 8.62
     - 0.999
     - 9.64
     - 1.003
   * - quarter, 2.65 um
     - 3.70
     - 0.858
     - 4.17
     - 0.868
   * - quarter, 2.805 um
     - 4.28
     - 0.993
     - 4.82
     - 1.003

A step is the cell's on capacitance less its off capacitance across OUTP and OUTN at 5 GHz. Without ``half_side``
and ``quarter_side`` the generator takes the unit's side over the square root of 2 and half of it, rounded down to
the 5 nm grid. The switch generator takes an even number of fingers and at least 2, so the quarter unit's 3 um
switch is drawn in 2 fingers of 1.5 um rather than in one finger of the unit's 3 um.

The MIMs of every cell are centred on their row's line, and the rows' lines are point-symmetric about the middle
row's, so every bit's centroid is the centre of the middle row. ``python3 -m opaltank.check
build/gds/bankhalf.gds`` (2026-12-24) finds bits 3, 2 and 0 on the centre and bit 1 0.5 nm from it, within the
checker's 5 nm. Rows 1 and 2, and rows 4 and 5, keep the 18.04 um pitch of ``bank4``. The middle row's line
stands 17.425 um from its neighbours', so that the unit cells keep their gates on Metal2 tracks. The half and
quarter units' gates then fall between tracks, and their B and NB landings are stretched down on Metal2 to the
track below.

The switch cells are turned so that their OUTP plates face the tile's axis on the right. The columns stand 19.68 um
apart on TopMetal1 tracks, each with its two TopMetal1 spines on the unit's plates. The smaller units' plates are
widened on TopMetal1 to reach the spines. Where a spine's edge would pass within the 0.60 um of MIM.e of a smaller
unit's MIM, the TopMetal1 covers that MIM and 0.60 um round it. The OUTP bridge joins the outer OUTP spine to the
inner one over the inner OUTN spine. The OUTN bridge joins both OUTN spines and runs on over the inner OUTP spine to
the cell's right edge, where the tile's bridge to the OUTN lead lands. The bridges lie halfway between the lines of
rows 2 and 3, because at the middle row their TopMetal1 landings would come within the 0.60 um of MIM.e of the
quarter units' MIMs. The inverters sit under the inner column, so the cell has the ports of ``bank4`` in the same
order. The right half is the same cell placed mirrored, with its OUTP port on the tile's OUTN, so in the tile the
right half is the mirrored one, not the left as in the table above.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - OUTP
     - TopMetal1
     - the inner column's top OUTP plate
   * - OUTN
     - TopMetal2
     - a 2 um square at the right edge, between rows 2 and 3
   * - B0 to B3
     - Metal3
     - bottom edge, under the inner column
   * - VDD
     - Metal3
     - bottom edge, on the inner column's axis
   * - VSS
     - Metal1
     - the inverters' p-tap ring


The leads
---------

The leads are two TopMetal1 strips, 20 um wide and 10 um apart (centres at x = -15 and 15), from the coil's pins
straight down the axis over the PMOS and NMOS pairs to the NMOS pair's bottom at y = -72.23. At the port edge each
strip overlaps its pin from 5 to 13.05 um off the axis. The pairs' tank routes rise to the strips by via stacks,
and the bank's spines and the varactors' tank pins join them through the bridges. Below the NMOS pair, OUTP and
OUTN continue to their pins on 2 um of TopMetal1. The strips are under the 30 um of Slt.c, so they need no slits.
Over 61 um, 12 um strips at the ports' own 2.1 um gap would have 15.6 pH and 0.154 ohm a lead at 5 GHz, and
the 20 um strips 10 um apart have 17.5 pH and 0.088 ohm. The resistance falls by 43 % for 12 % more
inductance, because the other strip's opposite current crowds the current less.

Each tap below is where a block meets OUTP, with its path from the centre of the LA pin along the axes and the
block's capacitance from OUTP to the common mode at four states of the bank code and VTUNE. OUTN's taps are the
mirror images. Each bank column is a tap at the middle of its spine and carries a quarter of the bank. The
capacitances come from ``design/characterised.toml``: the bank's from the switch cell's extracted on and off
capacitance (twice the differential figure, for 15 units), the varactor's from its extracted figure at VTUNE
0.3 and 0.9 V. The core's is what the schematic's tank at tt, code 0 and VTUNE 0.6 V (484 fF across the coil,
5.839 GHz on the op bench) leaves after the bank's off units, the varactor and half the coil's oxide
capacitance, 703 fF, split between the pairs by gate width.

.. list-table::
   :header-rows: 1

   * - tap (OUTP side)
     - x
     - y
     - path (um)
     - code 0, VTUNE 0.3 V (fF)
     - code 0, VTUNE 0.9 V (fF)
     - code 15, VTUNE 0.3 V (fF)
     - code 15, VTUNE 0.9 V (fF)
   * - PMOS pair
     - -11.64
     - -21.29
     - 25.9
     - 422.0
     - 422.0
     - 422.0
     - 422.0
   * - NMOS pair
     - -7.56
     - -56.90
     - 57.4
     - 280.5
     - 280.5
     - 280.5
     - 280.5
   * - bank, left half, column 2
     - -26.07
     - -47.31
     - 66.3
     - 49.5
     - 49.5
     - 166.0
     - 166.0
   * - bank, right half, column 2
     - 35.44
     - -47.31
     - 89.8
     - 49.5
     - 49.5
     - 166.0
     - 166.0
   * - bank, left half, column 1
     - -45.75
     - -47.31
     - 86.0
     - 49.5
     - 49.5
     - 166.0
     - 166.0
   * - bank, right half, column 1
     - 55.12
     - -47.31
     - 109.5
     - 49.5
     - 49.5
     - 166.0
     - 166.0
   * - varactor, OUTP
     - -70.09
     - -11.94
     - 75.0
     - 67.3
     - 119.4
     - 67.3
     - 119.4
   * - weighted centre
     - 
     - 
     - 
     - 51.1 um
     - 52.3 um
     - 63.1 um
     - 63.5 um

The lead in the model is one lumped strip a side, as long as the path to the capacitance-weighted centre of the
taps, taken at the state where that centre is farthest. The first plan put it at 64.5 um at code 15 and VTUNE 0.9 V,
which ``design/vco.toml`` rounds up to 65 um. With the drawn bank halves the plan's centre is 63.5 um, and the paths
as the tile draws them measure 65.0 um (Layout of the VCO tile, The leads as drawn), so the model stands. To first
order, an inductance L in series with a tap of capacitance C makes the tap look like C (1 + w^2 L C), and a series
resistance loses power as the square of the tap's current. Where taps share a segment, its inductance and resistance
act on the square of the current it carries, so the lumped lead that shifts the frequency and the loss as the drawn
leads do is the sum of each segment's length times the square of its share of the tank current. No segment carries
more than the whole current, so the capacitance-weighted centre bounds that sum from above. The bank's bridges are
not coupled to the other tank net as the strips are, so on those segments the bound is less firm.

``opaltank/models/inductor.py`` writes each lead into ``opaltank/models/inductor2.lib`` in series with LA or LB,
ahead of the cell's own port leads. The model's figures of the leads at tt and 27 C, from ``python3 -m
opaltank.models.inductor --turns 2 --width 12 --spacing 2.1 --diameter 168 --lead-metal TopMetal1 --lead-width
20 --lead-spacing 10 --lead-length 65 --report`` (2026-12-24):

.. list-table::
   :header-rows: 1

   * - element of each lead
     - value
     - from
   * - self-inductance
     - 30.58 pH
     - Grover's bar formula (``strip_inductance``)
   * - mutual inductance with the other lead
     - 11.73 pH
     - Grover's formula for parallel bars at the strips' geometric mean distance
   * - inductance at 5 GHz, net of coupling
     - 18.85 pH
     - the difference, since the leads carry opposite currents
   * - R_dc
     - 0.0585 ohm
     - 3.25 squares at ``tm1_rsheet_ohm`` with TopMetal1's tc1
   * - R_ac at 5 GHz
     - 0.0941 ohm
     - R_dc and two parallel R-L branches fitted to the filament solution of the pair (1.617 times R_dc at 5 GHz)
   * - C_ox, half at each end
     - 8.07 fF
     - the strip's area and outer sidewall over the oxide below TopMetal1
   * - substrate branch, half at each end
     - 5529 ohm, 9.53 fF
     - a thin strip on a half space

Every resistance follows ``tm1_rsheet_ohm``, which the model interpolates from ``tm2_rsheet_ohm`` at each
corner, and scales with tc1, as the coil's own TopMetal1 does. With the leads, the model's Q at 5 GHz falls from
20.84 to 19.36 at typical and 27 C, and Rp / 2 from 509 to 486 ohm. The model takes the leads over the
substrate. Where they pass over the core's Metal3 straps and rails their capacitance to VSS, VDD and TAIL is
larger, and the tile's extraction will hold that.

Pins
----

Every pin is a 2 um square on the tile's bottom edge. OUTP and OUTN lie under the leads' centres and IBIAS on
the axis under the tail mirror.

.. list-table::
   :header-rows: 1

   * - pin
     - metal
     - left
     - bottom
     - right
     - top
   * - VTUNE
     - Metal3
     - -76.00
     - -152.83
     - -74.00
     - -150.83
   * - B3
     - Metal3
     - -66.00
     - -152.83
     - -64.00
     - -150.83
   * - B2
     - Metal3
     - -56.00
     - -152.83
     - -54.00
     - -150.83
   * - B1
     - Metal3
     - -46.00
     - -152.83
     - -44.00
     - -150.83
   * - B0
     - Metal3
     - -41.00
     - -152.83
     - -39.00
     - -150.83
   * - OUTP
     - TopMetal1
     - -16.00
     - -152.83
     - -14.00
     - -150.83
   * - IBIAS
     - Metal3
     - -1.00
     - -152.83
     - 1.00
     - -150.83
   * - OUTN
     - TopMetal1
     - 14.00
     - -152.83
     - 16.00
     - -150.83
   * - VSS
     - Metal3
     - 44.00
     - -152.83
     - 46.00
     - -150.83
   * - VDD
     - Metal3
     - 54.00
     - -152.83
     - 56.00
     - -150.83

Area
----

The plan's tile is 280.24 x 433.07 um, 121364 um2, against the 80000 um2 of the stretch row area. The coil's
octagon alone spans 280.24 x 280.24 um, 78534 um2, so with this coil the row can't be met whatever the placement
below it. The finished tile adds a fill border of 200 um on its three sides away from the pins (Layout of the
VCO tile, Fill and density), which makes it 680.24 x 633.07 um, 430640 um2.

What the leads cost
-------------------

The table gives the leads' cost on the binding rows, on attempt 6's sizes and with the first plan's 61 um
leads. Each figure comes from ``python3 -m opaltank.study
--corners slow_cold_low,fast_cold_high --benches op,tune --jobs 2`` on the schematic, or with ``--parasitics
design/characterised.toml`` for the primitives' extracted extras, run on 2026-12-24. The runs with the leads
used ``design/vco.toml`` as above (``--out /tmp/floorplan_study`` and ``/tmp/floorplan_study_x``), and the runs
without them a clone of commit 9da22ff, whose model has no tile leads (``/tmp/floorplan_study_without`` and
``/tmp/floorplan_study_without_x``).

.. list-table::
   :header-rows: 1

   * - netlist
     - leads
     - gm_rp at slow_cold_low
     - f_min at slow_cold_low (GHz)
     - f_max at fast_cold_high (GHz)
   * - schematic
     - without
     - 2.122
     - 4.657
     - 5.536
   * - schematic
     - 61 um a side
     - 2.083
     - 4.599
     - 5.464
   * - schematic with the extras
     - without
     - 2.097
     - 4.626
     - 5.298
   * - schematic with the extras
     - 61 um a side
     - 2.059
     - 4.569
     - 5.230

The leads take 0.038 to 0.039 from gm_rp and 68 to 72 MHz (1.3 %) from f_max, and lower f_min by 57 to 58 MHz.
With the extras and the leads, gm_rp kept 0.059 over its limit of 2 and f_max 30 MHz over 5.2 GHz, both short
of the design's targets of 2.2 and 5.25 GHz. Attempt 7 of the sizing attempts recovers them with the 65 um leads
of this plan.
