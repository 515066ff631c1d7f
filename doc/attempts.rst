Sizing attempts of the VCO
==========================

The VCO is sized on its schematic with the kit's models before any tile is laid out (build step 2 of the
architecture, design review findings R1, R2, R3, R6, R7 and R12). Each attempt below gives the topology, the
inductor, the device sizes, the bank unit and the varactor, with the figures of the op, tune, supply and startup
benches at the short-form corners of ``signoff/vco.limits.toml`` and at the crossings of passives and
transistors of the full form (ss with bcs passives, ff with wcs, at the extreme supply and temperature). The
chosen sizes (attempt 7) are in ``design/vco.toml``.

Figures are the benches' own: ``gm_rp`` the least start-up margin over the 16 codes, ``f_min`` and ``f_max``
over every code at VTUNE 0.3, 0.6 and 0.9 V, ``overlap`` the least overlap of adjacent codes in percent,
``step`` the least and largest code step over the mean step, ``swing`` the least settled differential swing,
``I`` the largest core current over the codes at the corner's own VDD, ``pushing`` the largest abs(df/dVDD)
over the codes, and ``t90`` the longer start-up time of codes 0 and 15. The limits: gm_rp at least 2, f_min at
most 4.8 GHz, f_max at least 5.2 GHz, overlap at least 20 %, step between 0.5 and 1.5, swing at least 0.6 Vpp,
I at most 4 mA at tt and 5 mA elsewhere, t90 at most 100 ns; pushing at most 150 MHz/V is a stretch row.

Corner names: ``scl`` slow_cold_low, ``shl`` slow_hot_low, ``fch`` fast_cold_high, ``fhl`` fast_hot_low, and
the crossings ``sbcl`` ss_cb_cold_low (ss, bcs, 1.08 V, -40 C), ``sbhh`` ss_cb_hot_high (ss, bcs, 1.32 V,
125 C), ``fwch`` ff_cw_cold_high (ff, wcs, 1.32 V, -40 C) and ``fwhl`` ff_cw_hot_low (ff, wcs, 1.08 V, 125 C).

Attempt 1: PMOS-tail core with an idealised coil
------------------------------------------------

Topology: complementary cross-coupled core, NMOS sources on VSS, PMOS sources on a PMOS tail that a mirror
from IBIAS holds as a current limiter (the architecture's first candidate). The coil was an ideal inductor
with a series resistance for a Q of about 12. The study script of that session was not kept, so the run can't
be repeated as it was; its one recorded result: the core was headroom-bound at slow_cold_low, where the margin
was least, 2.34. A Q of 12 left no room for the bank and varactor at 2 of margin (R2), so the next attempt went
to the lumped model and a wider, larger coil before changing the topology.

Attempt 2: the lumped model of the turns, 2 turns, w 12 um, d 180 um
--------------------------------------------------------------------

Same topology. The lumped model held the turns only, without the port leads. Core NMOS 115 um and PMOS 172 um
at 0.13 um, bank unit 4.7 um, varactor 20 um. The study script of that session was not kept either; its
recorded figures:

.. list-table::
   :header-rows: 1

   * - corner
     - gm_rp
     - f_min (GHz)
     - f_max (GHz)
     - overlap (%)
   * - tt
     - 11.4
     - 4.52
     - 5.42
     - 39.9
   * - scl
     - 3.91
     - 4.63
     - 5.73
     - 31.9
   * - shl
     - 4.79
     - 4.62
     - 5.68
     - 21.1
   * - fch
     - 20.5
     - 4.43
     - 5.185
     - 53.5
   * - fhl
     - 11.1
     - 4.53
     - 5.31
     - 31.8

Step ratios 0.77 to 1.37, swing at least 2.08 Vpp, 2.39 mA at tt, pushing about 611 MHz/V, t90 about 5.8 ns.
f_max failed at fch by 15 MHz. The port leads of the cell (52 pH, second review case 4) were then added to the
model, which lowers every frequency by about 1.6 %.

Attempt 3: the whole cell's model, 2 turns, w 12 um, d 180 um
-------------------------------------------------------------

Same topology; the model now holds the port leads and their TopVia2 arrays (L 1.659 nH), and its metal
resistance follows the temperature from tm2_rsheet_ohm at 27 C (second review case 3). Sizes: core NMOS
105 um, 24 fingers, PMOS 158 um, 40 fingers, both at 0.13 um; tail 30 units of 13 um at 0.3 um, 2 fingers each,
from 100 uA; bank unit cap_cmim 4.9 um square, switches 10 um at 0.13 um, 4 fingers; varactor sg13_lv_pmos
25 um at 0.5 um, 10 fingers, coupled through a cap_cmim of 12 um square, biased through 20 um of rhigh.

Run: ``python3 -m opaltank.study --set inductor.diameter=180 --set bank.unit_side=4.9 --set
varactor.coupling_side=12 --corners tt,slow_cold_low,slow_hot_low,fast_cold_high,fast_hot_low,ss_cb_cold_low,
ss_cb_hot_high,ff_cw_cold_high,ff_cw_hot_low --jobs 7 --out /tmp/st/a1`` (run on 2026-12-23 from the
design file of that time, which those settings restore).

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns)

   tt, 9.83, 4.487, 5.531, 40.2, 0.766, 1.405, 2.46, 2.12, 760, 5.40
   scl, 3.11, 4.586, 5.849, 35.3, 0.735, 1.437, 2.19, 1.60, 1041, 7.05
   shl, 3.97, 4.577, 5.799, 20.9, 0.742, 1.433, 2.04, 2.03, 850, 6.05
   fch, 18.5, 4.407, 5.287, 53.6, 0.793, 1.369, 2.79, 2.18, 525, 5.22
   fhl, 9.85, 4.514, 5.415, 23.7, 0.795, 1.332, 2.19, 2.14, 766, 5.43
   sbcl, 4.72, 4.765, 5.862, 53.3, 0.772, 1.378, 2.28, 1.34, 1086, 5.98
   sbhh, 10.4, 4.607, 5.592, 44.3, 0.785, 1.330, 2.66, 2.27, 653, 5.90
   fwch, 11.9, 4.265, 5.284, 33.0, 0.755, 1.435, 2.67, 2.47, 488, 5.59
   fwhl, 6.10, 4.365, 5.412, 7.9, 0.758, 1.428, 2.04, 2.46, 714, 6.04

Every binding row held at the five short-form corners, but with thin margins: overlap 20.9 % at shl, f_max
87 MHz (1.7 %) above its limit at fch, which the tile's wiring will lower further. At the crossing fwhl the
overlap was 7.9 %: hot, the varactor's range shrinks, and with wcs MIMs the bank's steps grow. The code steps
themselves are as uneven as f = 1 / (2 pi sqrt(LC)) makes equal capacitance steps (89 MHz at the top code,
48 MHz at the bottom, at tt), so the varactor's range must cover the largest step.

Screening of the varactor and the band (tune bench only, at fwhl, shl, fch and sbcl):

.. csv-table::
   :header: change from attempt 3, overlap fwhl (%), overlap shl (%), f_max fch (GHz), f_min sbcl (GHz), run

   "varactor 30 um, 12 fingers", 10.7, 28.5, 5.271, 4.748, /tmp/st/va
   coupling cap 13 um, 20.3, 31.9, 5.282, 4.755, /tmp/st/vb
   coupling cap 13.5 um, 26.3, 37.0, 5.280, 4.751, /tmp/st/vc
   coupling cap 15 um, 42.0, 50.6, 5.275, 4.740, /tmp/st/vd
   "coupling cap 15 um, unit 5.1 um, d 175 um", 29.5, 38.7, 5.363, 4.751, /tmp/st/ve
   "coupling cap 15 um, d 175 um", 41.5, 50.4, 5.365, 4.819, /tmp/st/vf

Each was ``python3 -m opaltank.study`` with the attempt-3 settings above and the change as more ``--set``
options, ``--corners ff_cw_hot_low,slow_hot_low,fast_cold_high,ss_cb_cold_low --benches tune --jobs 2``. The
coupling cap, not the varactor, limits the fine range: the varactor's gate capacitance is near the coupling
cap's, so the series pair follows the smaller. A smaller coil (d 175 um) raises the whole band by about 1.7 %,
which leaves f_max room for the tile's wiring, and a larger bank unit widens the band downwards so that f_min
still holds at sbcl.

Attempt 4: coupling cap 15 um, bank unit 5.1 um, d 175 um
---------------------------------------------------------

Attempt 3 with the coupling cap at 15 um square, the bank unit at 5.1 um square and the coil's inner diameter at
175 um: L 1.608 nH (turns 1.556 nH, leads 52 pH), Q at 5 GHz by the model's report 21.0 at typical and 27 C,
13.7 at wcs and 125 C, 20.4 at wcs and -40 C and 30.9 at bcs and -40 C.

Run: ``python3 -m opaltank.study --corners tt,slow_cold_low,slow_hot_low,fast_cold_high,fast_hot_low,
ss_cb_cold_low,ss_cb_hot_high,ff_cw_cold_high,ff_cw_hot_low --jobs 6 --out /tmp/st/a4`` on ``design/vco.toml``
of commit e46dc84, 2026-12-23.

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns)

   tt, 9.16, 4.478, 5.610, 54.4, 0.753, 1.414, 2.44, 2.17, 740, 5.62
   scl, 2.87, 4.568, 5.930, 47.7, 0.722, 1.434, 2.17, 1.65, 1006, 7.48
   shl, 3.68, 4.561, 5.880, 38.7, 0.728, 1.439, 2.01, 2.08, 811, 6.27
   fch, 17.3, 4.405, 5.363, 66.8, 0.779, 1.385, 2.78, 2.24, 518, 5.21
   fhl, 9.15, 4.506, 5.490, 49.8, 0.781, 1.373, 2.17, 2.18, 728, 5.43
   sbcl, 4.36, 4.751, 5.942, 69.6, 0.759, 1.393, 2.27, 1.38, 1053, 6.19
   sbhh, 9.66, 4.603, 5.672, 55.6, 0.770, 1.359, 2.64, 2.30, 641, 5.90
   fwch, 11.1, 4.260, 5.362, 43.0, 0.745, 1.430, 2.65, 2.50, 482, 5.82
   fwhl, 5.67, 4.354, 5.490, 29.5, 0.744, 1.444, 2.00, 2.52, 678, 6.04

Margins of each binding row at its worst short-form corner: gm_rp 2.87 at scl (limit 2), f_min 4.568 GHz at scl
(232 MHz under 4.8), f_max 5.363 GHz at fch (163 MHz over 5.2), overlap 38.7 % at shl (limit 20), step 0.722 at
scl (limit 0.5) and 1.439 at shl (limit 1.5), swing 2.01 Vpp at shl (limit 0.6), current 2.17 mA at tt
(limit 4) and 2.24 mA at fch (limit 5), t90 7.5 ns at scl (limit 100). At the crossings every binding row holds
too; the least margins are f_min 4.751 GHz at sbcl (49 MHz) and overlap 29.5 % at fwhl.

Attempt 5: the varactor on the kit's RF model
---------------------------------------------

The characterisation of the varactor primitive showed that the kit's quasi-static PSP model gives a MOS
capacitor with drain and source tied no channel loss at all: its Q at 5 GHz is set by the bias resistor alone
(about 340). With the kit's RF model (``rfmode=1``, whose non-quasi-static channel holds the loss) the design's
varactor has a Q of about 3 at VTUNE 0.6 V, and a hand estimate from its channel conductance (a twelfth of the
end-to-end channel resistance in series with the gate) gives 2.4. The schematic now carries ``rfmode = 1`` on
the varactor (``design/vco.toml``, [varactor]); the core, the bank and the tail keep the quasi-static model
that matches their drawn devices. At code 0, tt, the varactor branch then takes 1.24 mS from its tank net
against the coil's 1.42 mS at 5.96 GHz (``tests/test_vco_op.py``).

Screening with the RF model (op and tune benches at scl, shl, fwhl, fch and sbcl; ``python3 -m opaltank.study
--set varactor.rfmode=1`` and the changes below, ``--benches op,tune --jobs 2``):

.. csv-table::
   :header: varactor, gm_rp scl, overlap shl (%), overlap fwhl (%), f_max fch (GHz), f_min sbcl (GHz), run

   "25 um, 10 fingers, 0.5 um (attempt 4)", 2.21, 26.3, 32.6, 5.399, 4.771, /tmp/st/r0
   "50 um, 20 fingers, 0.25 um", 2.52, 12.8, 9.8, 5.347, 4.757, /tmp/st/r1
   "96 um, 40 fingers, 0.13 um", 2.72, -47.2, -52.3, (failed run), (failed run), /tmp/st/r2

A shorter channel lowers the loss as the square of its length, but the overlap capacitance, which does not
tune, grows with the width, so the fine range falls faster than the loss. The 0.5 um varactor stays.

Run: ``python3 -m opaltank.study --corners tt,slow_cold_low,slow_hot_low,fast_cold_high,fast_hot_low,
ss_cb_cold_low,ss_cb_hot_high,ff_cw_cold_high,ff_cw_hot_low --jobs 6 --out /tmp/st/a5`` on ``design/vco.toml``
as committed with this attempt, 2026-12-24.

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns)

   tt, 6.94, 4.501, 5.651, 30.1, 0.746, 1.410, 2.38, 2.28, 757, 5.60
   scl, 2.21, 4.586, 5.972, 28.1, 0.715, 1.447, 2.13, 1.77, 1039, 7.89
   shl, 3.07, 4.579, 5.931, 26.3, 0.721, 1.447, 1.95, 2.19, 842, 6.46
   fch, 11.8, 4.428, 5.399, 42.4, 0.774, 1.381, 2.71, 2.39, 517, 5.41
   fhl, 7.11, 4.521, 5.534, 55.1, 0.774, 1.387, 2.12, 2.32, 725, 5.60
   sbcl, 3.02, 4.771, 5.981, 50.0, 0.752, 1.403, 2.22, 1.52, 1087, 6.57
   sbhh, 7.18, 4.632, 5.715, 26.3, 0.764, 1.361, 2.57, 2.44, 650, 6.08
   fwch, 8.52, 4.284, 5.402, 16.5, 0.738, 1.420, 2.57, 2.63, 471, 5.80
   fwhl, 4.79, 4.371, 5.538, 32.6, 0.736, 1.454, 1.95, 2.60, 666, 6.23

Margins of each binding row at its worst short-form corner: gm_rp 2.21 at scl (limit 2), f_min 4.586 GHz at
scl (214 MHz under 4.8), f_max 5.399 GHz at fch (199 MHz over 5.2), overlap 26.3 % at shl (limit 20), step
0.715 at scl (limit 0.5) and 1.447 at scl and shl (limit 1.5), swing 1.95 Vpp at shl (limit 0.6), current
2.28 mA at tt (limit 4) and 2.39 mA at fch (limit 5), t90 7.9 ns at scl (limit 100). At the crossings, the
overlap at fwch is 16.5 %, under the 20 % that the full form will ask for at ff, wcs, 1.32 V and -40 C, and
f_min at sbcl keeps 29 MHz. Both wait for the full characterisation; widening the fine range for fwch costs
gm_rp at scl, which has 10 % left.

Attempt 5 with the primitives' extracted figures
------------------------------------------------

The primitives of build step 3 were characterised on their extracted netlists (``signoff run
signoff/prims.toml``), and ``python3 -m opaltank.characterised`` compared the design's switch cell and
varactor there with the same benches on their schematics at tt and wrote the differences to
``design/characterised.toml``. For the 5.1 um unit and its 10 um switch: each tank side's MIM gains 1.1 fF of
wiring, and the switch nodes X and Y gain 4.9 fF between them, which doubles the unit's off capacitance (5.8
against 2.8 fF differential); the varactor gains 4.3 fF from its tank net. ``python3 -m opaltank.study
--parasitics design/characterised.toml`` adds these as capacitors to the study's copy of the netlist (never to
``cells/vco.spice``). Run ``/tmp/st/a5x`` at 8 corner points:

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max

   tt, 6.86, 4.471, 5.388, 53.9, 0.788, 1.349
   scl, 2.18, 4.555, 5.660, 50.7, 0.762, 1.366
   shl, 3.03, 4.549, 5.625, 48.7, 0.767, 1.373
   fch, 11.8, 4.399, 5.172, 68.7, 0.812, 1.337
   fhl, 7.02, 4.491, 5.294, 83.5, 0.813, 1.339
   sbcl, 2.99, 4.736, 5.688, 78.8, 0.796, 1.340
   fwch, 8.44, 4.258, 5.160, 36.9, 0.778, 1.362
   fwhl, 4.73, 4.344, 5.281, 54.4, 0.777, 1.395

Against attempt 5 on its schematic, every frequency falls by 0.6 to 4.2 %, most at code 0, where the off
units weigh most. f_max at fch falls from 5.399 to 5.172 GHz and misses its row by 28 MHz; the overlap rises
from 26.3 to 48.7 % at shl, because the off units' extra capacitance shrinks each step; gm_rp at scl falls from
2.21 to 2.18. Swing, current and t90 move by under 2 %.

Recentring the band (``--parasitics design/characterised.toml``, op and tune benches; the extras of the 5.1 um
unit stand in for every unit size):

.. csv-table::
   :header: change from attempt 5, gm_rp scl, f_max fch (GHz), f_min sbcl (GHz), overlap shl (%), run

   d 170 um, (op failed), 5.263, 4.817, 48.5, /tmp/st/g1
   "d 168 um, unit 5.3 um", 2.04, 5.293, 4.782, 37.1, /tmp/st/g2 and g2op
   "d 165 um, unit 5.5 um", (op failed), 5.343, 4.763, 27.3, /tmp/st/g3
   "d 168 um, unit 5.3 um, 40 tail units", 2.10, 5.228, 4.770, 36.6, /tmp/st/h1
   "d 168 um, unit 5.3 um, NMOS 122.5 um", 2.18, 5.153, 4.693, 37.7, /tmp/st/h2
   "d 168 um, unit 5.3 um, PMOS 197.5 um", 2.25, 5.026, 4.611, (not run), /tmp/st/k1
   "d 168 um, unit 5.3 um, tail at 0.2 um", 2.06, 5.323, 4.787, (not run), /tmp/st/k3
   "d 168 um, unit 5.2 um, coupling 15.5 um", 2.10, 5.287, 4.787, 47.6 (scl), /tmp/st/m3x

The op runs of g1 and g3 failed because the op bench then named the coil's geometry; it now takes the model's
own. A larger core buys gm_rp at scl only with more capacitance, which f_max at fch can't spare, so gm_rp and
f_max trade against each other along the core's size, and the varactor's loss (attempt 5) holds both near
their limits. A larger unit lowers the schematic's own overlap, which must hold too while the schematic is
signed off: with the 5.3 um unit it fell to 17.2 % at shl (``/tmp/st/a6`` of the first attempt-6 sizes), and
with the 5.2 um unit and the 15.5 um coupling cap it holds at 23.6 %.

Attempt 6: d 168 um, bank unit 5.2 um, coupling cap 15.5 um
-----------------------------------------------------------

Attempt 5 with the coil's inner diameter at 168 um (L 1.536 nH, of which the leads 52 pH; Q at 5 GHz by the
model's report 20.8 at typical and 27 C, 13.6 at wcs and 125 C, 20.2 at wcs and -40 C, 30.8 at bcs and -40 C),
the bank unit at 5.2 um square with a switch of 10.5 um in 4 fingers (so that the switch cell's Q stays above
the coil's at every corner) and the coupling cap at 15.5 um square. The primitives' sweeps hold these sizes, and
``design/characterised.toml`` was written again from them.

Runs: ``python3 -m opaltank.study --corners tt,slow_cold_low,slow_hot_low,fast_cold_high,fast_hot_low,
ss_cb_cold_low,ss_cb_hot_high,ff_cw_cold_high,ff_cw_hot_low --jobs 4 --out /tmp/st/a6`` on the schematic, and
the same with ``--parasitics design/characterised.toml --out /tmp/st/a6x``, 2026-12-24.

On the schematic:

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns)

   tt, 6.65, 4.576, 5.779, 26.3, 0.740, 1.417, 2.36, 2.33, 762, 5.74
   scl, 2.12, 4.655, 6.103, 25.4, 0.709, 1.454, 2.11, 1.81, 1041, 8.00
   shl, 2.94, 4.650, 6.064, 23.6, 0.714, 1.454, 1.92, 2.21, 840, 6.59
   fch, 11.3, 4.505, 5.523, 37.1, 0.770, 1.385, 2.69, 2.41, 524, 5.55
   fhl, 6.81, 4.599, 5.661, 51.6, 0.768, 1.396, 2.11, 2.34, 730, 5.74
   sbcl, 2.90, 4.848, 6.113, 46.6, 0.747, 1.409, 2.21, 1.56, 1091, 6.68
   sbhh, 6.90, 4.711, 5.846, 22.0, 0.759, 1.368, 2.55, 2.48, 653, 6.20
   fwch, 8.17, 4.356, 5.526, 12.4, 0.733, 1.427, 2.55, 2.66, 473, 5.95
   fwhl, 4.60, 4.443, 5.666, 29.5, 0.730, 1.455, 1.92, 2.63, 664, 6.37

With the primitives' extracted extras:

.. csv-table::
   :header: corner, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns)

   tt, 6.58, 4.546, 5.506, 49.3, 0.782, 1.354, 2.36, 2.35, 681, 5.77
   scl, 2.10, 4.625, 5.780, 47.5, 0.756, 1.369, 2.11, 1.81, 903, 8.26
   shl, 2.91, 4.620, 5.746, 45.6, 0.761, 1.375, 1.92, 2.23, 732, 6.63
   fch, 11.3, 4.475, 5.286, 63.4, 0.807, 1.336, 2.70, 2.41, 482, 5.58
   fhl, 6.72, 4.569, 5.412, 79.1, 0.808, 1.345, 2.10, 2.35, 658, 5.77
   sbcl, 2.86, 4.812, 5.809, 74.7, 0.791, 1.344, 2.21, 1.57, 959, 6.73
   sbhh, 6.81, 4.678, 5.572, 46.8, 0.802, 1.304, 2.54, 2.47, 589, 6.24
   fwch, 8.09, 4.330, 5.274, 32.5, 0.773, 1.361, 2.54, 2.67, 435, 5.98
   fwhl, 4.54, 4.417, 5.399, 50.9, 0.772, 1.394, 1.92, 2.64, 593, 6.41

Margins of each binding row at its worst short-form corner, on the schematic and then with the extracted
extras: gm_rp 2.12 and 2.10 at scl (limit 2), f_min 4.655 and 4.625 GHz at scl (limit 4.8), f_max 5.523 and
5.286 GHz at fch (limit 5.2), overlap 23.6 and 45.6 % at shl (limit 20), step 0.709 and 0.756 at scl (limit 0.5)
and 1.454 and 1.375 at shl (limit 1.5), swing 1.92 Vpp at shl (limit 0.6), current 2.33 mA at tt (limit 4) and
2.41 mA at fch (limit 5), t90 8.0 and 8.3 ns at scl (limit 100). Every binding row holds at the five short-form
corners in both. The tile's own wiring and the leads from the coil to the core and the bank (second review,
case 4) will take more from f_max than the 86 MHz it keeps with the extras.

At the crossings two rows fail, and both belong to the full form: f_min at sbcl is 4.848 GHz on the schematic
and 4.812 GHz with the extras (limit 4.8), and the overlap at fwch is 12.4 % on the schematic (32.5 % with the
extras). Both ask for a wider band or a wider fine range than the lossy varactor allows while gm_rp holds 2
at scl, and both stand in the full form's pending row.

What is not met in attempt 6: pushing, a stretch row, is 1041 MHz/V at scl and 762 MHz/V at tt on the
schematic, against 150. The core draws less than the tail mirror's 3 mA at every corner (2.33 mA at tt, 2.66 mA
at most), so the tail is out of saturation, and the core's current, and with it the core's share of the tank
capacitance, follows VDD (R3). The mismatch rows of the code steps have no bench yet (``opaltank:bench:steps``),
and phase noise and the area wait for their benches and the tile.

Full form on the schematic
--------------------------

Attempt 6's sizes, unchanged, on the benches that settle each state (design review, S1 to S4) and with the
frequency corrected for the trapezoidal rule's lag. Run: ``make full``, that is ``signoff run
signoff/vco_full.toml`` on the schematic, 2026-12-24, on 6 cores, 1223 s for the benches. Each corner runs at
1.08 and 1.32 V and at -40 and 125 C; ``cb`` is bcs passives and ``cw`` wcs. ``Vox`` is the largest gate-oxide
voltage and ``Vj`` the largest junction forward bias of the stress bench; Kvco is the least and largest slope
over the five tuning voltages and every code.

.. csv-table::
   :header: point, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns), Vox (V), Vj (V), Kvco (MHz/V)

   "tt, -40 C, 1.08 V", 4.75, 4.644, 5.930, 70.5, 0.739, 1.354, 2.19, 1.87, 1037, 5.50, 1.542, 0.416, 130 to 360
   "tt, -40 C, 1.32 V", 8.89, 4.524, 5.705, 43.2, 0.746, 1.344, 2.65, 2.40, 636, 5.55, 1.875, 0.555, 94 to 322
   "tt, 125 C, 1.08 V", 4.72, 4.632, 5.879, 57.9, 0.743, 1.345, 2.03, 2.29, 838, 5.94, 1.521, 0.419, 116 to 331
   "tt, 125 C, 1.32 V", 5.97, 4.534, 5.693, 38.5, 0.748, 1.344, 2.39, 2.76, 507, 6.63, 1.858, 0.538, 95 to 277
   "ss_cw, -40 C, 1.08 V", 2.12, 4.657, 6.122, 51.4, 0.711, 1.404, 2.11, 1.81, 1112, 7.99, 1.552, 0.393, 129 to 385
   "ss_cw, -40 C, 1.32 V", 6.61, 4.538, 5.871, 20.9, 0.720, 1.390, 2.59, 2.41, 739, 5.79, 1.873, 0.533, 91 to 322
   "ss_cw, 125 C, 1.08 V", 2.94, 4.654, 6.083, 43.4, 0.720, 1.384, 1.93, 2.22, 890, 6.59, 1.530, 0.399, 127 to 348
   "ss_cw, 125 C, 1.32 V", 4.70, 4.559, 5.875, 19.2, 0.723, 1.384, 2.29, 2.75, 593, 6.65, 1.844, 0.519, 92 to 291
   "ss_cb, -40 C, 1.08 V", 2.90, 4.849, 6.132, 78.1, 0.750, 1.334, 2.21, 1.55, 1144, 6.68, 1.548, 0.393, 133 to 368
   "ss_cb, -40 C, 1.32 V", 9.10, 4.711, 5.874, 45.3, 0.757, 1.324, 2.73, 2.14, 786, 5.36, 1.873, 0.535, 96 to 317
   "ss_cb, 125 C, 1.08 V", 4.29, 4.836, 6.080, 66.6, 0.754, 1.322, 2.10, 1.91, 934, 5.73, 1.533, 0.403, 137 to 332
   "ss_cb, 125 C, 1.32 V", 6.90, 4.714, 5.862, 42.8, 0.759, 1.319, 2.55, 2.47, 672, 6.20, 1.856, 0.529, 96 to 283
   "ff_cw, -40 C, 1.08 V", 6.04, 4.453, 5.724, 65.2, 0.731, 1.368, 2.14, 2.20, 896, 5.47, 1.529, 0.440, 127 to 370
   "ff_cw, -40 C, 1.32 V", 8.17, 4.355, 5.539, 41.9, 0.736, 1.366, 2.55, 2.67, 482, 5.95, 1.893, 0.573, 93 to 320
   "ff_cw, 125 C, 1.08 V", 4.60, 4.447, 5.680, 50.4, 0.735, 1.362, 1.92, 2.63, 692, 6.37, 1.511, 0.431, 90 to 318
   "ff_cw, 125 C, 1.32 V", 5.12, 4.381, 5.536, 32.5, 0.740, 1.362, 2.17, 2.97, 323, 6.85, 1.861, 0.541, 95 to 263
   "ff_cb, -40 C, 1.08 V", 8.43, 4.621, 5.731, 94.4, 0.769, 1.304, 2.24, 1.94, 940, 5.06, 1.528, 0.440, 132 to 358
   "ff_cb, -40 C, 1.32 V", 11.3, 4.504, 5.536, 72.5, 0.773, 1.303, 2.69, 2.41, 537, 5.55, 1.896, 0.576, 99 to 310
   "ff_cb, 125 C, 1.08 V", 6.81, 4.604, 5.676, 76.7, 0.772, 1.297, 2.11, 2.33, 754, 5.74, 1.518, 0.438, 98 to 302
   "ff_cb, 125 C, 1.32 V", 7.59, 4.506, 5.516, 61.9, 0.778, 1.296, 2.49, 2.75, 421, 6.44, 1.877, 0.557, 101 to 259

The current at tt and 1.2 V is 2.32 mA. Four rows miss on the schematic:

- f_min is 4.849 GHz at ss_cb, -40 C, 1.08 V and 4.836 GHz at ss_cb, 125 C, 1.08 V (limit 4.8), both with the
  bcs passives, whose MIM capacitance is the least.
- The overlap is 19.2 % at ss_cw, 125 C, 1.32 V and 20.9 % at ss_cw, -40 C, 1.32 V (limit 20). Both are at
  1.32 V, where the swing is largest and the least Kvco falls to 91 to 92 MHz/V from 127 to 129 MHz/V at
  1.08 V.
- Every point at 1.32 V puts 1.84 to 1.90 V across a gate oxide (limit 1.65), on the off MSB switch from gate
  to drain or on the varactor from gate to well, and every one of the 20 points forward-biases the pull-up's
  drain of an off switch node by 0.39 to 0.58 V (limit 0.3).
- Pushing, a stretch row, is 323 to 1144 MHz/V.

The settled states move the figures of attempt 6's short-form table. The least overlap at the short-form corners
is now 43.4 % at shl, where the unsettled states read 23.6 %, and f_min at scl 4.657 GHz for 4.655 GHz: the
trapezoidal correction raises every frequency by about 0.2 %, and the settled states move each by up to a few
MHz either way. The fwch crossing of the study is the point ff_cw, -40 C, 1.32 V here, where the overlap reads
41.9 % for 12.4 %. The design closure that follows works from this table.

Attempt 7, chosen: the stress rows, the crossings and the tile's leads
----------------------------------------------------------------------

Attempt 6 missed four rows in the full form (above) and had too little margin for the tile's leads (design
review, F1). Attempt 7 changes the bias networks and the tail and resizes the varactor, the bank unit and the
switch. The coil and the core's pairs stay as in attempt 6.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - part
     - attempt 6
     - attempt 7
   * - varactor's well
     - VDD
     - VTUNE, with its drain and source
   * - varactor's gate bias
     - VSS through 20 um of rhigh
     - VG through 20 um of rhigh; VG is 0.12 VDD from an rhigh divider (32.35 and 4.41 um) with a 10 um
       cap_cmim to VSS
   * - varactor
     - 25/0.5 um, 10 fingers, coupling cap 15.5 um
     - 58/0.25 um, 20 fingers, coupling cap 16.5 um
   * - bank's off switch nodes
     - a weak PMOS pull-up and a long NMOS pull-down on each node
     - an rhigh divider on each node from the bit's inverse NB to VSS (20.5 and 30.75 um, about 0.6 VDD
       through 40 kOhm when off) and an NMOS pull-down of 0.5/0.13 um with its gate on the bit; an inverter a
       bit makes NB
   * - bank unit and switch
     - 5.2 um, 10.5/0.13 um in 4 fingers
     - 5.3 um, 12/0.13 um in 4 fingers
   * - tail
     - 30 units of 13/0.3 um over 1 reference unit
     - 60 units of 9.75/0.3 um over 4 reference units, a 1.5 mA limiter at 100 uA of IBIAS
   * - tile leads in the coil's model
     - none
     - TopMetal1, 20 um wide, 10 um apart, 65 um a side (Floorplan of the VCO tile, The leads)

Why each change:

- The varactor's gate swings below VSS with the tank, so with the well on VDD its gate-to-well voltage reached
  1.84 V at fast_cold_high. With the well on VTUNE it stays under the supply.
- The PMOS pull-up on an off switch node forward-biased its drain junction on every cycle (0.39 to 0.58 V at
  all 20 points). A poly resistor has no junction, and the divider puts the off node at about 0.6 VDD, so the
  node's swing stays between the rails and the off switch's gate-to-drain voltage falls with it. A PMOS
  mid-rail bias, tried first, settled too slowly after a code change and loaded the tank, and a divider shared
  by all the nodes of a bit sagged with the tank's swing. Each node's own divider, with the pull-down that takes
  it low at once when the bit turns on, settles to within about 1.5 MHz in a 12 ns state.
- The varactor at 0.25 um instead of 0.5 um has less channel resistance in series with its gate capacitance,
  which raised gm_rp at slow_cold_low by about 12 %. At 0.2 um the fine range collapsed (the overlap fell below
  0 at every point tried), so 0.25 um is the shortest that keeps it.
- With the gate at VSS the C(V) edge of the fast and hot corners lay outside 0.3 to 0.9 V, and the overlap at
  ff, wcs and 125 C was 6.9 %. Biasing the gates at 0.12 VDD puts the edge inside the range there (46 %),
  at a small cost at the slow and cold corners.
- The tail limiter binds where the core would draw most (ff, 1.32 V), which lowers the swing, the stress and
  the current there and raises f_max at the high-supply corners, because the core's capacitance falls with its
  current. Its wide units keep the drop small where it is in triode at the slow corners, so gm_rp at
  slow_cold_low is kept. 60 over 4 units is a ratio of 15, which the mirror's generator draws with the
  references on the outputs' centroid.
- The larger bank unit and the wider varactor buy back the f_min and overlap margins that the leads and the
  varactor's shorter channel took, and the 12 um switch the bank unit's Q.

The steps were explored with a scratch script, not kept in the project, that wrote each variant's netlist and ran
the op, tune and stress benches of ``benches/`` at six points: scl, sbcl, fch and the three points at 1.32 V
where a row was tightest (ss, wcs, -40 C and 125 C, and ff, bcs, 125 C), with the extracted extras of the
11.5 um switch cell and 61 um leads. Each figure is the worst of the six points; from g0 on, every variant
has the varactor's well on VTUNE, the per-node divider and the 50/0.25 um varactor in 20 fingers, and each
row names only what differs from that base.

.. csv-table::
   :header: variant, gm_rp, f_min (GHz), f_max (GHz), overlap (%), Vox (V), Vj (V)

   "g1, core scaled to 92 %", 2.175, 4.846, 5.256, 23.4, 1.410, 0.090
   "g2, tail 60 over 3", 2.356, 4.738, 5.107, 12.6, 1.388, 0.068
   "g3, gates at 0.12 VDD", 2.323, 4.752, 5.117, 17.0, 1.413, 0.093
   "c7, varactor at 0.2 um, unit 5.6 um, coupling 13.5 um", 2.322, 4.616, 5.057, -20.7, 1.413, 0.093
   "vapd, NMOS pull-downs", 2.374, 4.742, 5.087, 31.9, 1.402, 0.082
   "g2pd, tail 60 over 3 and pull-downs", 2.368, 4.741, 5.100, 26.5, 1.380, 0.065
   "h1, tail 45 over 3 and pull-downs", 2.275, 4.777, 5.237, 26.6, 1.367, 0.053
   "h4, h1 with unit 5.3 um, switch 10.7 um", 2.238, 4.743, 5.230, 20.8, 1.367, 0.053
   "h7, h4 with coupling 17.5 um", 2.203, 4.729, 5.268, 23.0, 1.367, 0.053
   "h9, h7 with varactor 56/0.23 um", 2.219, 4.728, 5.258, 15.3, 1.367, 0.053
   "h10, h4 with switch 11.5 um, coupling 16.5 um, varactor 58 um", 2.225, 4.716, 5.252, 26.1, 1.366, 0.052

Every variant holds both stress rows, because the well on VTUNE and the divider remove the two causes. The
pull-downs are what lift the overlap (g2 to g2pd), because a node whose bit turns on is taken low at once instead
of through the divider. The tail at 60 over 3 gains gm_rp but takes f_max under 5.2 GHz at fch, while 45 over 3
keeps both. h10 with the gates at 0.12 VDD through a 100 kOhm divider (h12) was then run at all 20 points: every
binding row held, but gm_rp was 2.196 at ss, wcs, -40 C, 1.08 V, under the target of 2.2. The tail of 60 units of
9.75 um over 4 reference units, the same ratio of 15 with 30 % more width, raised it to 2.222 there and is attempt
7.

Attempt 7 at the 20 points of the full form, with the primitives' extracted extras (``design/characterised.toml``
of the 12 um switch cell and the varactor biased from VG) and the 65 um leads: ``python3 -m opaltank.study
--corners full --parasitics design/characterised.toml --jobs 4 --out /tmp/st/a7b``, 2026-12-24, 1436 s on 4
cores. The run includes the two changes that followed the review of the closed design (design review, V2 and
V7): the gates' divider drawn 2 um wide and a 26 um cap_cmim on VTUNE. The same run before them (``--out
/tmp/st/a7``) read the same frequencies within 0.2 %, and 0.03 to 0.07 mA less current, which is the
divider's own.

.. csv-table::
   :header: point, gm_rp, f_min (GHz), f_max (GHz), overlap (%), step min, step max, swing (Vpp), I (mA), pushing (MHz/V), t90 (ns), Vox (V), Vj (V)

   "tt, -40 C, 1.08 V", 4.687, 4.561, 5.497, 70.2, 0.800, 1.253, 1.90, 1.52, 586, 7.35, 1.122, 0.042
   "tt, -40 C, 1.32 V", 6.670, 4.517, 5.411, 48.1, 0.806, 1.236, 2.05, 1.74, 163, 6.52, 1.358, 0.050
   "tt, 125 C, 1.08 V", 3.711, 4.588, 5.522, 61.0, 0.811, 1.237, 1.60, 1.75, 208, 6.98, 1.109, 0.031
   "tt, 125 C, 1.32 V", 4.132, 4.562, 5.490, 56.4, 0.808, 1.242, 1.69, 1.92, 61, 6.14, 1.348, 0.035
   "ss_cw, -40 C, 1.08 V", 2.219, 4.569, 5.641, 52.4, 0.778, 1.288, 1.84, 1.43, 654, 10.42, 1.141, 0.035
   "ss_cw, -40 C, 1.32 V", 5.542, 4.527, 5.545, 31.4, 0.787, 1.260, 2.00, 1.66, 185, 7.24, 1.352, 0.044
   "ss_cw, 125 C, 1.08 V", 2.667, 4.583, 5.662, 53.2, 0.792, 1.262, 1.53, 1.66, 248, 8.55, 1.108, 0.028
   "ss_cw, 125 C, 1.32 V", 3.348, 4.560, 5.627, 45.8, 0.789, 1.263, 1.63, 1.83, 57, 7.06, 1.345, 0.025
   "ss_cb, -40 C, 1.08 V", 3.133, 4.728, 5.657, 78.8, 0.809, 1.245, 2.04, 1.42, 846, 8.74, 1.122, 0.043
   "ss_cb, -40 C, 1.32 V", 7.941, 4.660, 5.519, 47.9, 0.819, 1.222, 2.25, 1.74, 258, 6.94, 1.363, 0.057
   "ss_cb, 125 C, 1.08 V", 4.025, 4.740, 5.651, 76.5, 0.818, 1.236, 1.82, 1.68, 460, 7.36, 1.114, 0.036
   "ss_cb, 125 C, 1.32 V", 5.089, 4.701, 5.587, 62.9, 0.821, 1.226, 1.95, 1.94, 101, 6.77, 1.355, 0.043
   "ff_cw, -40 C, 1.08 V", 5.006, 4.418, 5.358, 58.5, 0.797, 1.250, 1.73, 1.60, 317, 6.71, 1.112, 0.038
   "ff_cw, -40 C, 1.32 V", 5.772, 4.385, 5.307, 49.6, 0.795, 1.252, 1.83, 1.76, 127, 6.07, 1.353, 0.042
   "ff_cw, 125 C, 1.08 V", 3.180, 4.447, 5.409, 45.9, 0.801, 1.246, 1.38, 1.79, 95, 6.55, 1.104, 0.025
   "ff_cw, 125 C, 1.32 V", 3.425, 4.428, 5.391, 46.4, 0.795, 1.256, 1.45, 1.91, 39, 5.68, 1.343, 0.027
   "ff_cb, -40 C, 1.08 V", 7.199, 4.540, 5.346, 88.8, 0.824, 1.218, 1.94, 1.64, 501, 6.66, 1.120, 0.046
   "ff_cb, -40 C, 1.32 V", 8.307, 4.497, 5.273, 70.5, 0.826, 1.221, 2.08, 1.86, 159, 6.36, 1.364, 0.052
   "ff_cb, 125 C, 1.08 V", 4.855, 4.573, 5.374, 67.8, 0.832, 1.213, 1.65, 1.87, 178, 6.72, 1.113, 0.039
   "ff_cb, 125 C, 1.32 V", 5.256, 4.546, 5.345, 66.4, 0.828, 1.216, 1.73, 2.04, 63, 6.12, 1.353, 0.042

Every binding row and both stress rows hold at the 20 points, and the design's targets hold at the worst point
of each: gm_rp 2.219 at ss, wcs, -40 C, 1.08 V (target 2.2), f_min 4.740 GHz at ss, bcs, 125 C, 1.08 V (target
4.75), f_max 5.273 GHz at ff, bcs, -40 C, 1.32 V (target 5.25) and overlap 31.4 % at ss, wcs, -40 C, 1.32 V
(target 25). The steps lie between 0.778 and 1.288, the swing is at least 1.38 Vpp, the current at most
2.04 mA, t90 at most 10.4 ns, the gate-oxide voltage at most 1.364 V and the junctions' forward bias at most
0.057 V. The short form with the same extras (``python3 -m opaltank.study --parasitics
design/characterised.toml --jobs 4 --out /tmp/st/a7s``, 2026-12-24, before the two review changes) reads at tt
gm_rp 5.19, f 4.553 to 5.469 GHz, overlap 59.7 % and 1.70 mA, and its four other corners are points of the
table above. The gm_rp and f_max margins are 0.22 and 73 MHz over the limits, which the blocks' extracted netlists
already use up for f_max.

Pushing, a stretch row, is 39 to 846 MHz/V. The tail limits the core at the fast corners at 1.32 V, where it
reads 39 to 159 MHz/V, but at 1.08 V and at the slow corners the tail is in triode and the core follows VDD, as
in attempt 6.

On the schematic alone, without the extras, the short form holds every binding row (``signoff run
signoff/vco.toml`` on the schematic, 2026-12-24, 409 s on 4 cores): gm_rp 2.251 at slow_cold_low, f_min 4.610 GHz
at slow_hot_low, f_max 5.452 GHz at fast_cold_high, overlap 34.2 % at slow_cold_low, steps 0.743 to 1.350, swing
1.54 Vpp, current 1.74 mA at tt, gate oxide 1.364 V and junctions 0.050 V. The full form on the schematic alone
misses the overlap at ss, wcs, -40 C, 1.32 V (13.84 % by ``signoff run signoff/vco_full.toml`` on the schematic,
2026-12-24, against 31.4 % with the extras): the extras' capacitance across each unit makes the code steps smaller
against the fine range, so the bare schematic has the larger steps and the smaller overlap. Every other binding
row and both stress rows hold there. The extracted tile carries the extras, and the row stays open in
``signoff/pending`` until it is judged there.

The VCO's schematic now draws the bank as the tile places it: two ``bankhalf`` cells, the right one with its
OUTP and OUTN exchanged (Floorplan of the VCO tile). Bit k is no longer 2^k merged units behind one inverter.
Each half has its own inverter for each bit, so every bit has two, and every switch cell has its own divider and
pull-downs. Bits 3 and 2 are 8 and 4 full units, bit 1 is four half units and bit 0 four quarter units, so the
netlist compares device for device with the layout. The short form on this schematic (``signoff run
signoff/vco.toml`` on the schematic, 2026-12-24, 1303 s for the spec check on 4 cores) against the run above:

.. csv-table::
   :header: row, limit, merged units, drawn halves, point

   gm_rp, at least 2, 2.251, 2.249, slow_cold_low
   f_min (GHz), at most 4.8, 4.610, 4.608, slow_hot_low
   f_max (GHz), at least 5.2, 5.452, 5.438, fast_cold_high
   overlap (%), at least 20, 34.24, 11.07, slow_cold_low
   step min, at least 0.5, 0.743, 0.667, slow_cold_low
   step max, at most 1.5, 1.350, 1.475, slow_cold_low
   swing (V), at least 0.6, 1.542, 1.541, slow_hot_low
   current at tt (mA), at most 4, 1.736, 1.820, tt
   current (mA), at most 5, 1.884, 2.007, fast_hot_low
   start-up (ns), at most 100, 10.36, 10.37, slow_cold_low
   coil temperature (%), at least 15, 18.85, 18.85, fast_cold_high
   gate oxide (V), at most 1.65, 1.364, 1.363, fast_cold_high
   junction (V), at most 0.3, 0.0502, 0.0495, fast_cold_high

The overlap no longer held on the schematic. It fell from 34.2 % to 11.1 % at slow_cold_low, and both step ratios
moved towards their limits. The cause is the small units. A switch cell's pull-downs and divider do not shrink with
its MIM and switch, so the half and quarter units carry more off capacitance for their size (Coff over Con of 0.196,
0.253 and 0.324 for the full, half and quarter units) and give 6.4 % and 14.2 % less than their share of the full
unit's step. These figures come from the switch cells' testbench run at tt on the three cells' schematics by a
scratch script, 2026-12-24. Bits 0 and 1 were therefore light against bits 2 and 3, and the step from code 3 to code
4 was the largest (113 MHz at slow_cold_low and VTUNE 0.3 V against 91 MHz from code 0 to code 1). The current rose
by 0.08 mA at tt and 0.12 mA at fast_hot_low, mostly because 40 dividers instead of 30 conduct at code 0.

The half and quarter units' MIMs were then sized up until each unit's step is its share of the full unit's, at tt and
at ss, -40 C, 1.08 V: 3.845 um for the half unit and 2.805 um for the quarter unit, in ``design/vco.toml`` as
``half_side`` and ``quarter_side`` (Floorplan of the VCO tile, The bank, gives the sweep). The short form on that
schematic, run with the layout set aside (``signoff run`` of ``signoff/vco.toml`` with ``layout = ""``, 2026-12-24,
1144 s for the spec check on 4 cores):

.. csv-table::
   :header: row, limit, merged units, drawn halves, resized small units, point

   gm_rp, at least 2, 2.251, 2.249, 2.230, slow_cold_low
   f_min (GHz), at most 4.8, 4.610, 4.608, 4.593, slow_hot_low
   f_max (GHz), at least 5.2, 5.452, 5.438, 5.437, fast_cold_high
   overlap (%), at least 20, 34.24, 11.07, 34.67, slow_cold_low
   step min, at least 0.5, 0.743, 0.667, 0.750, slow_cold_low
   step max, at most 1.5, 1.350, 1.475, 1.330, slow_cold_low
   swing (V), at least 0.6, 1.542, 1.541, 1.534, slow_hot_low
   current at tt (mA), at most 4, 1.736, 1.820, 1.819, tt
   current (mA), at most 5, 1.884, 2.007, 2.006, fast_hot_low
   start-up (ns), at most 100, 10.36, 10.37, 10.40, slow_cold_low
   coil temperature (%), at least 15, 18.85, 18.85, 18.85, fast_cold_high
   gate oxide (V), at most 1.65, 1.364, 1.363, 1.362, fast_cold_high
   junction (V), at most 0.3, 0.0502, 0.0495, 0.0491, fast_cold_high

Every row holds again, the overlap at 34.7 % and both step ratios back inside their limits. The larger small
units add 4.9 fF across the tank at code 15 and 0.4 fF at code 0 (the sweep's figures at tt), and f_min falls by
15 MHz and gm_rp by 0.019. Pushing
(stretch) reads 160 to 690 MHz/V. The tile is drawn with these units (Layout of the VCO tile). With its layout in
``signoff/vco.toml``, signoff judges the rows only on the tile's extracted netlist, which is the next step, so these
figures stand in ``signoff/pending`` as the schematic's.

The full form on the same schematic (``signoff run`` of ``signoff/vco_full.toml`` with ``layout = ""``,
2026-12-24, 5542 s for the spec check on 4 cores) holds every row at the 20 points but the overlap, which reads
15.20 % at ss_cw, -40 C, 1.32 V against 13.84 % on the merged units. gm_rp is at least 2.230, f_min at most
4.754 GHz at ss_cb, 125 C, 1.08 V and f_max at least 5.437 GHz; the gate oxide reaches 1.362 V and the junctions
0.054 V. As before, the bare schematic lacks the extras that shrink the steps, and the overlap is judged on the
extracted tile.
