Design review
=============

The architecture had one design review before any design work, findings R1 to R17, and a second review of the
plan and the specification, cases 1 to 4. Each row gives the failing case in short, its severity, the fix that the
design carries, and the test or run that covers it. Where the part is not built yet, the build step of the
architecture that will cover it is named, and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss, 1.08 V and -40 C the NMOS VGS plus the PMOS VSG is 1.17 V even at 320 um, so a saturated tail does
       not fit.
     - serious
     - The tail is a current limiter that binds at the fast corners and may enter triode at the slow ones. Sizing
       is closed at slow_cold_low on the schematic before layout, with the AC-coupled pair and the loop-driven
       tail as the next candidates.
     - The sizing study (Sizing attempts of the VCO, attempts 1 to 7). The PMOS-tail limiter closes gm_rp,
       f_low and f_high together at the 20 points of the full form with the primitives' extracted extras and
       the tile's leads (attempt 7): gm_rp at least 2.219 (ss, wcs, -40 C, 1.08 V), f_low at most 4.740 GHz
       (ss, bcs, 125 C, 1.08 V) and f_high at least 5.273 GHz (ff, bcs, -40 C, 1.32 V). The AC-coupled pair
       and the loop-driven tail were not needed and were not tried.
   * - R2
     - A margin of 2 needs gm_total/C_diff of at least 4 omega/Q whatever L is, so at a Q of 8 the core takes
       over 80 % of the tank capacitance.
     - serious
     - Q is the first lever. The inductor geometry is chosen for Q from TopMetal2's sheet resistance with skin
       effect and substrate loss, and the stated Q comes from that model at each corner.
     - ``tests/test_sizing.py`` holds the margin in both forms (gm_total Rp and gm_total Q / 2 omega C_diff) at
       one point. The lumped model (``opaltank/models/inductor.py``, ``tests/test_inductor_model.py``) states Q
       at 5 GHz for the chosen coil of 2 turns, 12 um wide, 168 um inner diameter: 20.8 at typical and 27 C,
       13.6 at wcs and 125 C, 30.8 at bcs and -40 C. ``tests/test_vco_op.py`` compares the op bench's margin at
       code 0, tt, with (gmN + gmP - gdsN - gdsP) over the coil's conductance and the varactor branch's, the
       latter from a second simulation at the bench's own frequency: 8.04 against 9.09. On the kit's RF model
       the varactor branch takes 1.33 mS against the coil's 1.43 mS, so the varactor, not the coil alone, now
       bounds the margin (Sizing attempts of the VCO, attempt 5).
   * - R3
     - A long tail does not hold pushing once it is in triode: -213 MHz/V at tt, 525 MHz/V at ss and -40 C.
     - serious
     - The plan makes no such claim. A -/+60 mV transient at slow_cold_low and tt is part of the sizing step,
       with the core's share of the tank capacitance and a bias that does not follow VDD as levers.
     - Measured on the schematic: 1041 MHz/V at slow_cold_low and 762 MHz/V at tt (study run of attempt 6). The tail carries less than its mirror's 3 mA at every corner, so the core follows
       VDD. The stretch row is unmet and stands as ``opaltank:stretch:pushing``.
   * - R4
     - Magic extracts inductor2 as metal and merges OUTP with OUTN; signoff's LVS takes it as a three-terminal
       device.
     - serious
     - The schematic gives inductor2 its substrate pin on VSS. The VCO's own extracted netlist cuts out the
       inductor2 cell and inserts the lumped model. The checker fails a merged or missing tank net.
     - ``python3 -m opaltank.check --balance`` judges the wiring capacitance of OUTP against OUTN on Magic's
       extraction, with the MIM and MOS devices left out, and fails a merged or missing net (``make balance``,
       2026-12-24: the tank pair's wiring reads 58.684 against 58.596 fF, 0.15 %, and the switch cell and
       ``bank4`` read equal). ``tests/test_balance.py`` holds a switch cell with 22 % more wiring on OUTP, which
       the old rule on the totals passed at 0.58 % and the wiring rule fails. The tile's own extraction with the
       lumped model is build step 6, pending as ``opaltank:extraction:resim``.
   * - R5
     - The PCell's lEstim is 33.303 pH whatever the geometry.
     - moderate
     - L is checked against modified Wheeler and the current-sheet formula within 3 %.
     - ``tests/test_sizing.py``: 2 turns, w 8 um, s 2.1 um, d 115 um give 1.0152 nH and 1.0120 nH.
   * - R6
     - A core that never starts passed t90, measured against 90 % of a 2.7e-13 Vpp amplitude.
     - serious
     - Fixed differential kick, at least 200 ns, the settled amplitude printed, t90 failing under 0.6 Vpp, a
       dead-core test and the NMOS-quarter fault.
     - The startup bench kicks both VCOs (codes 0 and 15) with 200 uA for 0.2 ns, runs 200 ns and prints both
       settled amplitudes; t90 is given only above 0.6 Vpp. ``tests/test_vco_startup.py`` runs a core of one
       minimum finger a side: it settles at 1e-11 Vpp and the figure fails. The range over the last 10 ns is
       taken first, so a dead core's noise crossings are not read as cycles (``tests/test_measure.py``). The
       fault ``nmos_quarter`` in ``signoff/vco.toml`` (6 of the 24 NMOS fingers) is caught by the gm_rp row
       (1.51 at slow_cold_low with the varactor on the quasi-static model, less with the RF model).
   * - R7
     - The core current had the wrong sign, counted the reference twice and came from VDD + 60 mV.
     - serious
     - Minus the mean of i(VDD) at the corner point's own VDD, the reference added only where it is not drawn
       from VDD, checked against the .op.
     - The supply bench takes minus the mean of i(VDD) over each state at the corner point's own VDD; the
       reference is drawn from VDD through the mirror's diode, so it is counted once. ``tests/test_vco_op.py``
       compares the running core's mean current at code 0, tt (2.14 mA) with the .op current of the same
       circuit (2.29 mA) within 25 %, and both with the mirror's 3.1 mA.
   * - R8
     - An nmos drawn in NWell is extracted as a substrate NMOS with its bulk on ``sub``.
     - serious
     - The tank's varactor is an sg13_lv_pmos in its own n-well (second review, case 1), so no NMOS gate lies
       over NWell in the tank. The accumulation variant ties its bulk to the well in its schematic, so its LVS
       fails openly. ``python3 -m opaltank.check`` fails any n-channel gate over NWell and reports the accumulation
       cells as the known exception.
     - ``signoff run signoff/varactor_acc.toml`` on 5 sizes: DRC clean, LVS open on every cell. Magic extracts
       no transistor at all from the nmos in the n-well, rather than one with its bulk on ``sub``, so only the
       wiring capacitance is left between G and W and the rows fail (the sense row reads 0 %, the gate row 1.5
       to 32.7 % of Cox W L). Pending as ``varactor_acc:lvs`` and ``varactor_acc:spec:*``; the extraction
       itself passes, so the locked row ``varactor_acc:pex`` was dropped.
   * - R9
     - The planned CI runs were about 16 h on 2 cores.
     - serious
     - CI runs the short form (5 corner points, 10 samples), the codes are stepped inside each transient, and
       the budget is kept in simulated ns times a measured rate with a pytest on the planned total.
     - The budget (CI time budget, Plan) plans 42.0 minutes at twice the times measured here, with the bench
       runs shared over the CI machine's 2 cores at rates measured two side by side; ``tests/test_budget.py``
       fails past 60. Until the settled benches and the stress bench came in, the plan put every run one after
       another on one core (48.2 minutes); on that count the benches of today plan 71.3 minutes, while the whole
       short form of ``signoff/vco.toml`` took 740 s on 2 cores.
   * - R10
     - A tune bench as 48 separate transients took 38 minutes; signoff fails a run past its time-out.
     - serious
     - Every run is planned under 10 minutes by the measured rate, with ``minutes`` set per bench.
     - The budget plans each run at twice its measured time: tune 3.3 minutes, supply 3.5, startup 2.2, stress
       1.2, op 0.17; ``tests/test_budget.py`` fails a run past 10 minutes or past its bench's ``minutes``.
   * - R11
     - A cascoded up source leaves 0.18 V at 0.9 V on 1.08 V and gives 6 to 11 % mismatch.
     - serious
     - Single-device sources with a replica-bias loop, amplifier and buffer with complementary inputs, sized at
       1.08 V first.
     - Build step 9, pending as ``opaltank:cp:layout`` and ``cp:spec:*``.
   * - R12
     - The sketch's varactor tuned almost nothing inside 0.3 to 0.9 V.
     - moderate
     - Every tuning figure is taken at 0.3, 0.6 and 0.9 V, and the varactor's C(V) is centred there.
     - The tune bench takes every code at VTUNE 0.3, 0.6 and 0.9 V. On the schematic the varactor moves code 0
       by 134 MHz at tt (study run of attempt 6), and the least overlap is 23.6 % at slow_hot_low. The laid-out
       varactor (``varpmos_*``, 7 sizes) is DRC and LVS clean in ``signoff run signoff/prims.toml``.
   * - R13
     - The TopMetal2 wide-line spacing applied literally flags the inductor's own turns.
     - moderate
     - The project's rule script exempts the IND area as the kit's deck does.
     - ``opaltank/rules.py`` (``make rules``, run by ``.ci/run`` on every built cell) applies TM2.bR only outside
       IND and says so; the Metal1 to Metal5 rules still apply inside it, as in the kit's deck. On the design's
       coil (2 turns, 168 um) it exempts 6 TopMetal2 pairs at 2.10 um, and without the IND marker the same coil
       fails (``tests/test_rules.py``). Every prims cell passes LU.b and the spacings.
   * - R14
     - The nmos PCell draws no contacts at 0.245, 0.285 and 0.295 um per finger.
     - moderate
     - Fingers under 0.3 um must be multiples of 10 nm. The pair generator refuses any other.
     - ``tests/test_pairs.py`` refuses 0.285 and 0.295 um. The prims sweep holds 0.29 um pairs, DRC and LVS
       clean in ``signoff run signoff/prims.toml``.
   * - R15
     - ``@m.xm1[gm]`` does not name the kit's OSDI device.
     - moderate
     - The hand check reads ``@n.xm1.nsg13_lv_nmos[gm]`` under ``--schematic``.
     - ``tests/cases/vco_op_check.sp`` reads ``@n.xdut.xmn1.nsg13_lv_nmos[gm]`` and its kin in a plain ngspice
       run of the xschem netlist, where the names are kept; ``tests/test_vco_op.py`` uses them.
   * - R16
     - Three of the request's five planted faults were missing from the plan.
     - serious
     - The plan's fault table is the request's five, each added with its part.
     - All five are built and caught by signoff's fault check: ``nmos_quarter`` in ``signoff/vco.toml`` (the
       gm_rp row), and in ``signoff/prims.toml`` ``ring_deleted`` and ``unit_off_centroid`` (the checker),
       ``msb_halved`` (the bank's monotonic and step rows) and ``switch_via`` (LVS of ``bank4``).
   * - R17
     - signoff refused a configuration with no [[spec]] row.
     - serious
     - ``signoff/prims.toml`` carries the pairs' own row from its first cell.
     - The row ``pair_drain_balance`` (extracted OUTP and OUTN capacitances within 2 %) in
       ``signoff/prims.toml``, with a hand sum at one size in ``tests/test_pair_cap.py``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - case
     - rule
     - status
   * - 1
     - An NMOS varactor with its gate on the tank and drain and source on VTUNE loses capacitance as VTUNE rises,
       so f rises with VTUNE and the overlap row, which needs f to fall, can never be met.
     - The tank varactor must raise its capacitance with VTUNE over 0.3 to 0.9 V.
     - The case holds. ``tests/test_varactor_sense.py`` runs ``tests/cases/varactor_sense.sp`` (one .ac at
       5 GHz, tt, 20/0.5 um devices of 10 fingers). The NMOS with its gate at 0.6 V gives 51.7, 28.1 and 27.3 fF at
       VTUNE 0.3, 0.6 and 0.9 V, and the PMOS with its gate at 0 V, drain and source on VTUNE and well on VDD
       gives 31.4, 109.4 and 122.1 fF. Fixed in the schematic: the VCO's varactor is the sg13_lv_pmos with its
       gate coupled from the tank through a cap_cmim and biased to VSS through rhigh, drain and source on
       VTUNE, n-well on VDD. This departs from the build step's text, which names the substrate NMOS. The
       overlap row holds on the schematic, 23.6 % at slow_hot_low. The laid-out varactor (``varpmos_*``) is DRC
       and LVS clean in ``signoff run signoff/prims.toml``, and its row ``varactor_sense`` holds at every corner.
   * - 2
     - With the loop filter at 0 V the replica loop sees no current in the NMOS replica and turns the up source
       off, so the pump cannot leave 0 V.
     - The replica loop must keep the up current on with OUT below the tuning range, and a transient charges the
       filter from 0 V with UP held, at every corner.
     - Not built yet. The rule stands in ``opaltank:cp:layout`` and ``opaltank:cp:mismatch_bench``.
   * - 3
     - The lumped inductor model takes one sheet resistance for -40 C and 125 C, so the hot corners see too high
       a Q.
     - ``tm2_rsheet_ohm`` is the 27 C value, scaled with the metal's temperature coefficient before the
       skin-effect terms, and Rp is tested at 27 C and 125 C.
     - Fixed. The model takes ``tm2_rsheet_ohm`` as the 27 C value and scales the metal resistances with the
       kit's tc1 (0.0038/K for TopMetal2) before the skin and proximity terms; ``tests/test_inductor_model.py``
       tests R, Q and Rp at 27 C and 125 C. For the chosen coil at typical, R_ac at 5 GHz rises from 2.15 ohm at
       27 C to 2.69 ohm at 125 C and Q falls from 20.8 to 16.9 (the model's report). The case stands as the row
       ``coil_temperature`` of ``signoff/vco.toml``, printed by the op bench: the model's series resistance at
       5 GHz must rise by at least 15 % from 27 C to 125 C (22.1 % at tt, ``tests/test_coil_bench.py``, where a
       copy of the model without its tc1 terms gives no rise).
   * - 4
     - The leads from the inductor ports to the core and bank carry inductance that no signed-off netlist holds,
       so f_high can pass by about 100 MHz too high.
     - The leads' series L and R, from the drawn route, go into the netlist, and the tank is sized with them.
     - Partly handled. The model holds the cell's own port leads and their TopVia2 arrays (52 pH of the
       1.536 nH), and the tank is sized with them. The leads from the cell's ports to the core and bank taps
       are drawn with the tile, and their L and R stand in ``opaltank:extraction:resim``. f_high keeps 323 MHz
       on the schematic and 86 MHz with the primitives' extracted extras for them.

Findings while building the primitives
--------------------------------------

These came up in build step 3 and are not part of either review.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - finding
     - fix
     - status
   * - The kit's quasi-static MOS model gives a capacitor with drain and source tied no channel loss, so the
       varactor's Q reads about 340 (its bias resistor) where the RF model gives about 3 at VTUNE 0.6 V.
     - The VCO's schematic runs the varactor on the kit's RF model (``rfmode=1``). The varactor primitive has
       no Q row, because its extracted netlist carries the quasi-static model.
     - The varactor branch takes about as much from the tank as the coil (Sizing attempts of the VCO, attempt
       5). ``tests/test_varactor.py`` holds Q at least 30 on the RF model as a strict expected failure (2.97).
   * - The kit's sg13_lv_nmos with an even ``ng`` gives its source more diffusion than its drain, so a
       schematic switch of one device loads X and Y unequally (8.9 % on the switch cell's schematic).
     - The switch cell is drawn as two mirrored halves, and its extracted tank nets agree within 0.5 %.
     - The schematic's imbalance stays, as a strict expected failure in ``tests/test_switch.py``; the VCO's
       schematic switches carry it too.
   * - The pairs' dummy gate pads fell between grid points for a gate length of an odd number of nm.
     - The pad's centre is snapped to the grid.
     - ``tests/test_pairs.py`` checks every shape at 0.13, 0.135 and 0.145 um, and the prims sweep holds a
       0.135 um pair, DRC and LVS clean.
   * - The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
       removes them, so processes that load it at once fail.
     - ``opaltank/pcells.py`` loads it with a temporary folder of its own.
     - ``tests/test_pcells.py`` checks the folder is restored; the race itself is not tested.

Repairs after the review of the primitives, the bank and the schematic
----------------------------------------------------------------------

That review found the flow sound and asked for these repairs before the benches were changed.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - finding
     - fix
     - covered by
   * - The Makefile installed the project into whichever python3 came first on PATH, so a second checkout
       re-pointed the first one's package, and the kit's PCell library warned of a missing psutil on every load.
     - The Makefile and ``.ci/run`` install into ``.venv`` inside the checkout and put its ``bin`` first on
       PATH, so that the commands signoff starts run there too. psutil is a dependency.
     - ``.ci/run`` on a clean clone with an empty HOME (README, Set-up).
   * - Bad input ended in a traceback: an unknown cell, a cell of another configuration, a missing
       configuration, an empty PDK_ROOT, and a study override with an unknown key, a word or a negative size.
     - Each command prints one line naming the problem and exits non-zero. A cell that is not in the
       configuration given is refused.
     - ``tests/test_cli.py``, a case each.
   * - The tank-net balance counted the MIM devices into each net's total, so a cell with 22 % more wiring on
       OUTP passed at 0.58 %.
     - The check judges the extracted wiring capacitance alone, within 2 %, and prints the totals with the
       devices beside it.
     - ``tests/test_balance.py``: the 22 % cell fails, wiring 1.9998 % apart passes and 2.0096 % fails with
       either net heavier and the nets named in either order, and the earlier cases drawn 2 % apart on the
       totals now fail at 3.39 % on their wiring.
   * - The checker passed ``bank4`` with no centroid group.
     - Each bit's MIM units form a group, found from the GDS through the switch under their bottom plates and the
       B net on its gates, whose centroid must lie on the column's axis and middle row within one grid step.
     - ``tests/test_check.py`` on drawn columns (5 nm passes, 6 nm fails) and on ``bank4`` (every bit 0.0 nm
       off). The planted fault ``msb_unit_moved`` (one MSB unit a row down, bit 3 then 1230 nm off) is a
       ``[[fault]]`` of ``signoff/prims.toml`` and is caught.
   * - ``design/characterised.toml`` feeds the sizing but CI never regenerated it.
     - ``make characterised`` regenerates it from the prims run into ``build/`` and fails when a figure differs
       by more than one unit in its last printed digit, or a name, section or key differs. ``.ci/run`` calls it
       after ``make signoff``.
     - ``tests/test_characterised.py``: one unit inside passes and just past fails, in either direction,
       and a renamed cell, a missing key or section and a missing or garbled file fail.

Cases of the review of the schematic
------------------------------------

The schematic was run again at the short-form corners before the tile, and four cases came out that the benches
of that time could not see. Each is answered by a bench or a row. The figures below are from
``signoff run signoff/vco.toml`` on the schematic, 2026-12-24, with the benches of this section, unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - case
     - fix
     - covered by
   * - S1
     - The varactor's gate is biased through 54 kOhm of rhigh and sees about 0.5 pF, so a step of VTUNE kicks it
       and it decays with about 30 ns, while each state of the tune bench lasted 12 ns. At tt, code 7, VTUNE
       stepped from 0.3 to 0.9 V, the frequency read 5.0680 GHz 8 to 12 ns after the step against 5.0507 GHz
       held from the operating point.
     - VTUNE never steps inside a run. The tune bench makes one run from its own operating point at each tuning
       voltage, and the supply bench one at each VDD, each stepping the 16 codes. A run settles for 40 ns, and
       each code holds 12 ns. A code step moves the off switch nodes' bias, so the frequency settles with it:
       a study with 30 ns states put the worst residue at 1.6 MHz 12 ns after the step (code 7 to 8,
       slow_cold_low) and 0.5 MHz after 15 ns.
     - ``tests/test_vco_tune.py`` runs the tune bench's 0.9 V run at tt and the same state held from its
       operating point for 140 ns. Code 7 must agree within 2 MHz; it read 5.06142 against 5.06145 GHz in the
       test's run of 2026-12-24. The
       least overlap, which the unsettled states pulled down to 23.6 %, reads 43.4 % at slow_hot_low.
   * - S2
     - At fast_cold_high, code 0, VTUNE 0.3 V, the off switch node X0 swings from 0.68 to 1.90 V on a 1.32 V
       supply, forward-biasing the PMOS pull-up's drain by 0.58 V, with 1.90 V from gate to drain on the off
       switch and 1.84 V from gate to well on the varactor, against the 1.65 V largest VGS of the SG13G2
       Process Specification, sections 2.1 and 2.2.
     - A stress bench (``benches/stress.sp`` with ``python3 -m opaltank.stress``) saves every node over 10 ns of
       settled oscillation at codes 0 and 15 and VTUNE 0.3 and 0.9 V, finds every MOS of the netlist that
       signoff simulates, and prints the largest gate-oxide voltage (gate to drain, source and bulk or well) and
       the largest forward bias of any drain, source or well junction. Two rows of the project's own hold them,
       ``device_voltage`` (at most 1.65 V) and ``junction_forward`` (at most 0.3 V).
     - ``tests/test_stress.py``: 1.64 and 1.66 V on a gate, 0.29 and 0.31 V on a junction of either kind, the
       worst of two devices and of two states in either order, a missing node, a missing or cut raw file, and
       the figures against ngspice's own ``meas`` on the same run. Both rows failed on attempt 6 (1.896 V on the
       off MSB switch, gate to drain, and 0.576 V on its pull-up's drain at fast_cold_high). Attempt 7 puts the
       varactor's well on VTUNE and biases the off switch nodes by rhigh dividers, and both rows hold on the
       schematic: 1.364 V and 0.050 V at fast_cold_high by ``signoff run signoff/vco.toml``, and at most
       1.364 V and 0.057 V over the 20 points of the full form with the extras (Sizing attempts of the VCO,
       attempt 7).
   * - S3
     - At slow_cold_low the tail's VSD is 15 mV, so the mirror never limits, and at tt, code 0, the core draws
       1.83 to 2.40 mA from 1.08 to 1.32 V while the frequency moves from 5.824 to 5.636 GHz.
     - None in the present topology at 1.08 V. The pushing row stays a stretch row, and the design closure of
       the next step takes the core's share of the tank capacitance and a bias that does not follow VDD as its
       levers.
     - The supply bench, settled as in S1: 1112 MHz/V at slow_cold_low and 537 MHz/V at best on attempt 6,
       against 150. Attempt 7's tail limits the core at the fast, high-supply corners, where pushing falls to
       38 to 158 MHz/V, but at 1.08 V the tail is still in triode and slow_cold_low reads 718 MHz/V. Pending as
       ``opaltank:stretch:pushing``.
   * - S4
     - At slow_cold_low the varactor reads 34 fF flat from 0.2 to 0.4 V and 82.6 fF at 0.6 V, so Kvco changes
       several times over the tuning range and three tuning points can't show it.
     - The tune bench prints Kvco per code, the least and largest slope between adjacent tuning voltages
       (``kvco_min_NN_mhz_per_v``, ``kvco_max_NN_mhz_per_v``). The short form in CI takes 0.3, 0.6 and 0.9 V;
       the full form adds 0.45 and 0.75 V (``benches/tune_full.sp``), which the datasheet will use.
     - ``tests/test_measure.py`` (Kvco in either order, a rise read as negative, a missing point). At
       slow_cold_low, code 0, the short form reads 265 to 375 MHz/V and code 15 147 to 184 MHz/V. The full form's
       figures are in Sizing attempts of the VCO, Full form on the schematic.
   * - F1
     - A lead of 100 um a side in series with the coil gives gm_rp 1.993 at slow_cold_low and f_high 5.182 GHz
       at fast_cold_high with the primitives' extras.
     - A written floorplan whose leads enter the model, and the design closed at the 20 points with margin for
       the extraction, before the tile is drawn.
     - Floorplan of the VCO tile (65 um leads a side, in ``opaltank/models/inductor2.lib``) and
       ``tests/test_floorplan.py``; Sizing attempts of the VCO, attempt 7: with the extras and the leads gm_rp is
       at least 2.219 and f_high at least 5.273 GHz at the 20 points. The drawn leads wait for the tile
       (``opaltank:vco:tile``).

Cases of the review of the closed design
----------------------------------------

Attempt 7 changed the topology (the varactor's well and gate bias, the bank's off-node bias, the tail), so a
reviewer who had no part in it was given the specification and the changed plan and tried to break it with
probe decks on the kit's models (2026-12-24, on the schematic of attempt 7 with 61 um leads, before the
changes in the fix column). The probes are ngspice decks run outside the project; their figures are quoted
as they were read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - case
     - fix
     - covered by
   * - V1
     - At ff, wcs, 125 C, 1.08 V the varactor is nearly saturated above 0.75 V: code 15 tunes 171 MHz/V from
       0.3 to 0.45 V and 36 MHz/V from 0.75 to 0.9 V, and Kvco spans 36 to 263 MHz/V over the codes (attempt 6:
       90 to 318 MHz/V). VG is a fixed fraction of VDD, so at low supply the C(V) edge sits low.
     - None. No row bounds Kvco, and the overlap holds there (45.9 % with the extras). A VG that follows the
       PMOS threshold, or varactor slices at staggered gate biases, would flatten it.
     - The full form's tune bench prints the least and largest Kvco of each code at every point; the datasheet
       will carry them (``opaltank:view:datasheet``).
   * - V2
     - A 50 mV step of VTUNE moved the frequency by 78 to 81 % at once, and the rest followed with about 52 ns
       at tt and 77 ns at slow_cold_low (attempt 6: 84 to 85 %, 37 and 49 ns). Both gates are kicked together
       and discharge into VG, which the divider held through about 10.6 kOhm and 150 fF.
     - In part. The divider is drawn 2 um wide instead of 0.5 um, a quarter of the resistance (about 45 uA from
       VDD), so VG moves by 2 to 3 mV instead of 9 to 14 mV. What remains is each gate's own settling through its
       20 um of rhigh, which the larger varactor made slower. A smaller bias resistor would shorten it at a cost
       in the branch's Q and gm_rp; it stays open and goes into the Verilog-A view as a doublet
       (``opaltank:view:veriloga``).
     - The reviewer's step deck on the changed schematic, 2026-12-24: at tt 79.0 % at once, 93.9 % after 50 ns
       and 98.4 % after 100 ns (78.3, 91.6 and 96.7 % before), at slow_cold_low 80.6, 91.3 and 96.4 % (81.0,
       89.9 and 94.6 %). No bench steps VTUNE inside a run (case S1).
   * - V3
     - When a bit turns off while the core oscillates, its switch nodes start from 0 V and carry the tank's
       swing at once: the switch's and pull-down's drains fall to -0.55 V at fast_cold_high and -0.65 V at
       slow_cold_low, past -0.3 V for 0.5 to 2.1 ns, before the dividers restore them.
     - None. The charge is about 40 fF times a few hundred mV a unit, once a code change, and the gate oxide
       stays at 1.371 V at most through every transition. Letting NB lead the switch's turn-off would remove
       it.
     - The stress bench judges settled states only; the row ``junction_forward`` names the transient in
       ``signoff/pending``.
   * - V4
     - One inverter with a 1 um PMOS feeds the 16 dividers of bit 3, so X3 sits at 0.33 to 0.55 VDD instead of
       about 0.6 VDD (0.358 V at ss, bcs, 125 C, 1.08 V, dipping to -17 mV in oscillation).
     - None yet. The rows hold with the sag (junction at most 0.057 V at the 20 points). Scaling the inverter's
       PMOS with its bit's load needs bank4's generator to draw an inverter a bit at its own size.
     - The stress bench at the 20 points (Sizing attempts of the VCO, attempt 7). With the schematic's bank
       drawn as the tile's two halves, each inverter feeds 8 of bit 3's dividers, and the mean of X3's nodes at
       code 0 on the short form's stress bench is 0.51 to 0.56 VDD, at least 0.553 V at fast_hot_low
       (``signoff run signoff/vco.toml`` on the schematic, 2026-12-24), against 0.43 to 0.52 VDD and 0.459 V
       for one inverter on the same bench (``python3 -m opaltank.study --benches stress --jobs 4 --out
       /tmp/schem_oldstudy`` on the previous schematic, 2026-12-24).
   * - V5
     - In a run from the operating point the tank's common mode falls as the swing grows and pulls VG down
       9 to 14 mV through the coupling caps; VG recovered with about 90 ns at slow_cold_low, so the tune bench
       read code 0 3.0 MHz low at 48 to 52 ns.
     - In part, by the stiffer divider of V2. The rest is the gates' own settling, as in V2. The error is a
       few MHz against margins of tens of MHz on every row, so the 40 ns settle of the CI budget stays.
     - The reviewer's hold deck on the changed schematic at slow_cold_low, 2026-12-24: code 0 at VTUNE 0.3 V
       reads 5.8637 GHz at 48 to 52 ns against 5.8662 GHz settled (2.5 MHz low, 3.0 MHz before), and VG moves
       from 0.1292 to 0.1315 V.
   * - V6
     - IBIAS, the tail's gate, carries 27 to 44 mVpp of ripple coupled from TAIL, and the schematic has no filter
       on it, so the reference's noise reaches the tail with the mirror's gain of 15.
     - None yet. A series rhigh and a few pF of cap_cmim on the tail's gate, sized with the phase-noise bench.
     - Not measured: ``opaltank:bench:pnoise`` is not built.
   * - V7
     - VTUNE takes 1.5 to 2.4 mApp of the varactors' even harmonics, and behind a loop filter with 1 pF across it
       carries 16 mVpp (the frequency stayed within 0.6 MHz of an ideal source). The schematic had no local
       decoupling.
     - A 26 um cap_cmim (about 1 pF) from VTUNE to VSS beside the varactors (``XCT``).
     - ``tests/test_vco.py`` holds the device in the netlist; the tile must place it.

What held in the same review: the stress at the 20 points (gate oxide 1.104 to 1.365 V, junctions 0.026 to
0.056 V), the gate oxide through every code change (1.371 V at most), a cold supply ramp of 500 ns at codes 0
and 15 (no node left wrong, oscillation from 0.80 to 1.03 V of supply), the dividers' ratios at 29 points (VG
0.1216 to 0.1227 VDD, X0 0.566 to 0.593 VDD, since both arms share the sheet resistance and its temperature
coefficient), VTUNE behind a loop filter (no drift), and the tail mirror alone (1.34 to 1.50 mA for 0.2 to
0.5 V across it). Not probed: phase noise, Monte Carlo, code steps at VTUNE 0.9 V, and ramps of microseconds or
with the bits driven before VDD.

Findings while repairing the benches
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - finding
     - fix
     - covered by
   * - ngspice's trapezoidal rule lags the phase of an oscillation by about (2 pi f h)^2 / 12 per step, so at
       the benches' 5 ps step every frequency read 0.21 % low at 5 GHz (10.6 MHz) and 0.3 % at 6 GHz. At tt,
       code 7, VTUNE 0.9 V, the state held for 200 ns read 5.05084 GHz at 5 ps and 5.06076 GHz at 1.25 ps
       (study runs of 2026-12-24).
     - ``measure.frequency`` returns the frequency whose trapezoidal solution on the run's own time steps
       advances by the measured phase. A finer step costs time the CI budget does not have, and in the same
       study a 7 ps step saved only 15 % of the time and KLU was slower.
     - ``tests/test_vco_tune.py``: the corrected 5 ps and 1.25 ps runs must agree within 1 MHz (5.06131 and
       5.06130 GHz over 30 to 40 ns in the test's run of 2026-12-24), and the uncorrected 5 ps run must read
       0.15 to 0.27 % low.
       ``tests/test_measure.py`` recovers a known frequency from trapezoidal phase steps, even and uneven.

Findings on the blocks' extracted netlists
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - finding
     - fix
     - covered by
   * - On the blocks' extracted netlists joined as the tile wires them, code 0 at VTUNE 0.3 V stays under
       5.2 GHz at every corner, and the overlap fails at ss, wcs, -40 C, 1.32 V.
     - None yet.
     - The rows in ``signoff/pending``.
