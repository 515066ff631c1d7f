CI time budget
==============

CI runs ``.ci/run`` on a machine of 2 cores and must end within 60 minutes (design review R9), and no bench
run may take more than 10 minutes (R10). Each bench is planned here by its simulated time and a rate measured on
the VCO's schematic. ``python3 -m opaltank.budget`` reads this document, and ``tests/test_budget.py`` fails when
a run plans past 10 minutes or past its bench's own time-out, when CI plans past 60 minutes, when a bench that
CI runs is missing here, or when the simulated time here differs from its deck's transients.

How the rates were measured
---------------------------

signoff keeps each core busy with one bench run, so on the CI machine two runs go side by side. The VCO's rates
were measured that way: ``signoff run signoff/vco.toml`` on the schematic, held to 2 cores with taskset and
nothing else running, 2026-12-24, 740 s in all. Each figure is the longest run of its bench over the five
short-form corners, from its deck's start to the end of its post-processing, over the deck's simulated time:

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - longest of the 5 short-form corners
     - rate
   * - op (16 codes, two .ac sweeps each)
     - no transient
     - 5 s (fast_cold_high)
     - 5 s a run
   * - tune (3 runs of 232 ns, 16 codes of 12 ns after 40 ns)
     - 696 ns
     - 100 s (fast_cold_high)
     - 0.1437 s/ns
   * - supply (the same at 3 supplies)
     - 696 ns
     - 106 s (fast_cold_high)
     - 0.1523 s/ns
   * - startup (two VCOs, codes 0 and 15)
     - 200 ns
     - 65 s (fast_cold_high)
     - 0.325 s/ns
   * - stress (4 runs of 60 ns, every node saved over the last 10)
     - 240 ns
     - 37 s (fast_cold_high)
     - 0.154 s/ns

These rates are about a fifth above those of one run alone on a core, 0.1216 s/ns for the former tune bench at
fast_cold_high, because the two runs share the machine.

The prims benches and the fixed parts: ``make test`` 197 s on one core while the run above held two others
(1028 tests); ``make gds`` 1 s for the 20 pairs; ``signoff run signoff/prims.toml`` on 68 cells, held to 2 cores,
98 s in all, of which DRC, LVS and extraction took 46 s, the seven benches at 5 corners 59 s side by side (each
run is planned at 4 s, the bank's at 12 s from its 9 s at tt, against 14 s at most for any of them in the CI
run of commit 7367780) and the five planted faults of that time 38 s; ``make rules`` 3 s, ``make check`` 10 s on
73 cells and ``make balance`` 13 s; ``signoff run signoff/varactor_acc.toml`` on 2 cores 8 s; the planted fault
of ``signoff/vco.toml`` 16 s; the set-up (a new venv with no pip cache) 20 s; ``make characterised`` 1 s.
``signoff/cp.toml`` has no bench yet. The VCO tile (Layout of the VCO tile, Times), 2026-12-24: drawn in 3.0 s
and filled in 4.9 s, ``make check`` 4.1 s and ``make rules`` 0.3 s on it, and in ``signoff run signoff/vco.toml``
its DRC on the kit's full deck with density on 20 s and its LVS 29 s. A whole ``.ci/run`` of commit 7367780 on a clean clone, held to 2 cores
with taskset, passed in 876 s while other runs shared the machine.

The CI machine is taken to be half as fast a core as this one, so every measured time is doubled. The bench runs
are shared over its cores, and the fixed parts are counted whole.

Slowdown of the CI machine: 2

Cores of the CI machine: 2

Plan
----

.. csv-table:: Planned runs
   :header: config,bench,ns,runs,s_per_ns,fixed_s

   vco,op,0,5,0,5
   vco,tune,696,5,0.1437,0
   vco,supply,696,5,0.1523,0
   vco,startup,200,5,0.325,0
   vco,stress,240,5,0.154,0
   prims,pair_cap,0,5,0,4
   prims,mirror,0,5,0,4
   prims,mim_cap,0,5,0,4
   prims,swcell_rf,0,5,0,4
   prims,varactor,0,5,0,4
   prims,tankpair,0,5,0,4
   prims,bank_codes,0,5,0,12
   varactor_acc,varactor_acc,0,5,0,2

.. csv-table:: Fixed parts
   :header: part,minutes

   set-up (pip),0.35
   make test,3.3
   make gds and make netlists,0.1
   prims DRC LVS and extraction of 68 cells,0.8
   prims faults (six),0.75
   make rules and make check on 73 cells,0.25
   make balance (three extractions),0.25
   varactor_acc DRC LVS and extraction of 5 cells,0.15
   vco fault nmos_quarter (the op bench at 5 corners),0.3
   VCO tile drawn and filled (make gds),0.15
   make check and make rules on the VCO tile,0.1
   vco DRC with density and LVS of the tile,0.85
   cp (no bench yet),0.1
   make characterised,0.05

With these figures the plan is 44.2 minutes (``python3 -m opaltank.budget``): each tune run 3.3 minutes, supply
3.5, startup 2.2, stress 1.2 and op 0.17 at the slowdown, well under 10. Now that the VCO has a layout, its
benches give no value until its own extracted netlist is built, and CI spends a minute or so on them; the plan
keeps their schematic times, which the extracted runs will exceed. The benches still to come (the steps
bench's 10 mismatch samples, phase noise, the charge pump's benches and the extracted VCO, which ran about 2.4
times as slow as the schematic in a probe) must fit in the remaining minutes, or shorten the benches above.
