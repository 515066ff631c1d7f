CI time budget
==============

CI runs ``.ci/run`` on a machine of 2 cores and must end within 60 minutes (design review R9), and no bench
run may take more than 10 minutes (R10). Each bench is planned here by its simulated time and a rate measured on
the VCO's schematic; ``python3 -m opaltank.budget`` reads this document and ``tests/test_budget.py`` fails when
a run plans past 10 minutes or past its bench's own time-out, when CI plans past 60 minutes, when a bench that
CI runs is missing here, or when the simulated time here differs from its deck's transient.

How the rates were measured
---------------------------

The VCO's rates are the slowest of the five short-form corners in the study run of attempt 4 (Sizing
attempts of the VCO): ``python3 -m opaltank.study`` at 9 corner points with 6 runs side by side on a machine
of 8 cores, 2026-12-23, ngspice with one thread a run. Each figure is the run's wall time, post-processing
included, over the deck's simulated time:

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - slowest of the 5 short-form corners
     - rate
   * - op (16 codes, two .ac sweeps each)
     - no transient
     - 4.3 s (slow_cold_low)
     - 4.3 s a run
   * - tune (48 states of 12 ns, start 30 ns)
     - 606 ns
     - 73.7 s (fast_cold_high)
     - 0.1216 s/ns
   * - supply (48 states of 12 ns, start 30 ns)
     - 606 ns
     - 71.9 s (fast_cold_high)
     - 0.1187 s/ns
   * - startup (two VCOs, codes 0 and 15)
     - 200 ns
     - 52.4 s (fast_cold_high)
     - 0.262 s/ns

The prims benches and the fixed parts were measured on 2026-12-24: ``make test`` 84 s of wall time; ``make gds`` 1 s for the 20 pairs; ``signoff run
signoff/prims.toml`` on 68 cells, held to 2 cores with taskset, 98 s in all, of which DRC, LVS and extraction
took 46 s, the seven benches at 5 corners 59 s side by side (each run is planned at 4 s, the bank's at 12 s
from its 9 s at tt) and the five planted faults 38 s; ``make rules`` 3 s, ``make check`` 10 s on 73 cells and
``make balance`` 13 s; ``signoff run
signoff/varactor_acc.toml`` on 2 cores 8 s; the signoff run of ``signoff/vco.toml`` on 8 cores 117 s in all,
of which the planted fault took 5 s; the set-up (``pip install -e '.[test]'`` into a new venv with no cache)
12 s. ``signoff/cp.toml`` has no bench yet. A whole ``.ci/run`` of commit e46dc84 on a clean clone, held to 2
cores with taskset, took 458 s.

The CI machine is taken to be half as fast a core as this one, so every measured time is doubled. The plan
puts every run one after another on one core; signoff runs the benches side by side (the 20 VCO runs above
took 117 s of wall time against about 1000 s in sum), so on 2 cores CI takes about half of the plan.

Slowdown of the CI machine: 2

Plan
----

.. csv-table:: Planned runs
   :header: config,bench,ns,runs,s_per_ns,fixed_s

   vco,op,0,5,0,4.3
   vco,tune,606,5,0.1216,0
   vco,supply,606,5,0.1187,0
   vco,startup,200,5,0.262,0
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

   set-up (pip),0.2
   make test,1.45
   make gds and make netlists,0.1
   prims DRC LVS and extraction of 68 cells,0.8
   prims faults (five),0.65
   make rules and make check on 73 cells,0.25
   make balance (three extractions),0.25
   varactor_acc DRC LVS and extraction of 5 cells,0.15
   vco fault nmos_quarter (the op bench at 5 corners),0.1
   cp (no bench yet),0.1

With these figures the plan is 48.2 minutes (``python3 -m opaltank.budget``): each tune run 2.5 minutes,
supply 2.4, startup 1.75 and op 0.14 at the slowdown, well under 10. The benches still to come (the steps
bench's 10 mismatch samples, phase noise, the charge pump's benches and the extracted VCO) must fit in the
remaining 12 minutes of the plan, or shorten the benches above.
