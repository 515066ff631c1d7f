# opal-tank

opal-tank is a library of parameterised layout primitives for LC tanks on IHP SG13G2, written in Python on
klayout.db. Every device is one of the kit's SG13_dev PCells. The primitives are sized for a 1.2 V complementary
cross-coupled LC VCO near 5 GHz with a switched capacitor bank. Each primitive is laid out, extracted and
characterised by `signoff run signoff/prims.toml`. The VCO is drawn as an xschem schematic and laid out as one
tile from the same primitives, clean in the kit's full DRC with density on and in LVS (see The VCO tile below).

Three parts are not built yet: the charge pump (benches and layout), the steps bench (fixed-seed mismatch runs on
the bank's code steps) and the VCO's own extracted netlist, without which no row of the specification is judged on
the tile. On the blocks' extracted netlists, joined as the tile wires them, the top of the band already falls under
5.2 GHz at every corner. The rows of these parts in `signoff/pending` keep the configurations `vco` and `cp` open.

## Set-up

The project needs python3 (3.11 or later, with its venv module), ngspice, Magic, Netgen, KLayout, xschem, the
machine's `signoff` command and the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`). The Makefile sets
`PDK=ihp-sg13g2` and one thread for OpenMP and OpenBLAS.

Two commands cover the normal work:

| command | what it does |
|---|---|
| `make signoff` | builds every layout and schematic from source into `build/`, then runs `signoff run` on `signoff/prims.toml`, `signoff/varactor_acc.toml`, `signoff/vco.toml` and `signoff/cp.toml` in that order |
| `make test` | runs the tests with pytest |

On first use both create a virtual environment in the checkout (`python3 -m venv .venv`) and install the project
into it in editable mode, with klayout, numpy, scipy, psutil and pytest. The install is repeated when
`pyproject.toml` changes, and nothing outside the checkout is touched, so two checkouts on one machine never share
an installed package. psutil is listed because the kit's PCell library imports it and prints a warning on every
load without it.

Every make target runs `.venv/bin/python3`. `signoff` runs on its own interpreter, but the commands it starts from
a configuration (`python3 -m opaltank.benchpost`, `python3 -m opaltank.vco`) must run in the venv, so the Makefile
puts `.venv/bin` first on `PATH`. Outside make, call `.venv/bin/python3 -m opaltank.X` or activate the venv first.
Delete `.venv` to install afresh.

Run times on 2 cores, from `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a new clone of commit d252987
(2026-12-24), while other runs shared the machine:

| step | wall time |
|---|---|
| `make test` (1278 passed, 3 xfailed) | 338 s, as pytest reports it |
| all of `.ci/run` | 598 s |

The VCO's benches give no value on the tile until its own extracted netlist is built, so the vco configuration
now takes about 2 minutes (DRC 27 s, LVS 28 s and the planted faults 38 s in that run). On the schematic, with the
layout set aside, its spec check took 1144 s on 4 cores (Sizing attempts of the VCO, attempt 7).

## Results and verdicts

Every `signoff run` empties `build/signoff/CONFIG/` and writes its results there:

| file | contents |
|---|---|
| `build/signoff/CONFIG/spec/table.md` | every row of the specification with its limit, worst value and corner, least and greatest value, and status |
| `build/signoff/CONFIG/spec/values.csv` | every measured value with its row, corner and netlist (layout or schematic) |
| `build/signoff/CONFIG/report.json` | the verdict, the figures and every check with its items |
| `build/signoff/CONFIG/spec/BENCH/CORNER/` | each bench run's deck, netlists and ngspice log (`run.log`) |

`make signoff` prints four verdicts. The last line of each configuration's run is that configuration's own
verdict and says nothing about the others.

| verdict | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge, and only this verdict is signed off |
| `SIGNOFF OPEN` | not signed off, but everything that failed is listed in `signoff/pending`, which `.ci/run` prints first |
| any other | read `signoff help`; a run that exits non-zero stops `make signoff` at that configuration |

The measured run above ended in `SIGNOFF PASS` for prims and `SIGNOFF OPEN` for varactor_acc, vco and cp.

## Other targets

| command | what it does |
|---|---|
| `make gds` | writes `build/gds/CELL.gds` and `build/schematic/CELL.spice` for every cell of `signoff/prims.toml` and `signoff/varactor_acc.toml`, and the VCO tile: `build/tile/vco.gds` as drawn and `build/gds/vco.gds` filled |
| `make decks` | rewrites the committed bench decks in `benches/` (all but `op.sp`) from the configurations |
| `make netlists` | rewrites the committed `cells/*.sch`, `cells/*.spice` and `opaltank/models/inductor2.lib` from `design/vco.toml` |
| `make rules` | the project's own script for the kit's LU.b and wide-line spacings, on every built cell and the tile |
| `make check` | the GDS checker: common centroids, closed tap rings and no n-channel gate over NWell, on every built cell and the tile |
| `make balance` | the tank nets' capacitance balance on Magic's extraction of the tank pair, the design's switch cell and `bank4` |
| `make full` | runs `signoff run` on `signoff/vco_full.toml`, the full characterisation, outside CI |
| `make characterised` | regenerates the primitives' figures from the last prims run into `build/characterised.toml` and compares them with `design/characterised.toml` |
| `make clean` | removes `build/` and `spec/` (`.venv` stays) |
| `bash .ci/run` | CI: checks the tools and the kit, prints the open items, then runs `make setup`, `make test`, `make decks netlists`, `make rules check balance`, `make signoff` and `make characterised`, and stops at the first failure |

The decks in `benches/`, the schematics and netlists in `cells/` and the inductor model
`opaltank/models/inductor2.lib` are generated and committed. After a change to a generator or to
`design/vco.toml`, run `make decks netlists` and commit what they rewrite. `.ci/run` runs both and fails when any
of these files then differs from the commit.

`design/characterised.toml` is written by `python3 -m opaltank.characterised` and prints every figure to 4
significant digits. `make characterised` needs the tt runs of a prims sign-off in `build/signoff/prims/spec`. It
fails when a regenerated value differs from the committed one by more than one unit in the committed value's
fourth significant digit, when a cell name differs, or when a section or key is missing or added on either side.
When the figures move for a known reason, regenerate the committed file with `python3 -m opaltank.characterised`
after a prims run and commit it.

## Layout

| folder | contents |
|---|---|
| `opaltank/sizing.py` | tank capacitance by eqs (21) to (26), start-up margin, tuning range, FOM by eq (27), spiral inductance |
| `opaltank/tech.py` | SG13G2 layers, grid and rules, read from the kit |
| `opaltank/pcells.py` | SG13_dev PCells placed into a klayout.db layout |
| `opaltank/prims/` | primitives: cross-coupled pairs, the tail mirror, cap_cmim arrays, the bank's switch cell and the varactors, each with its schematic and characterisation deck |
| `opaltank/netlists.py` | schematics of the primitives, written from their names alone |
| `opaltank/build.py` | writes `build/gds/CELL.gds` and `build/schematic/CELL.spice` for every cell of a configuration |
| `opaltank/decks.py` | generator of the committed bench decks in `benches/`, all but `op.sp`, which has no generator |
| `opaltank/models/inductor.py` | the lumped pi model of an inductor2 spiral, written to `opaltank/models/inductor2.lib` (see The inductor model below) |
| `opaltank/vco.py` | the VCO's xschem schematic `cells/vco.sch`, its netlist `cells/vco.spice` (netlisted by xschem) and the inductor model, all from `design/vco.toml` |
| `opaltank/spice.py` | runs one ngspice deck with the kit's corner libraries, one thread a run |
| `opaltank/measure.py`, `opaltank/benchpost.py` | the figures of the tune, supply and startup benches from their waveforms, run by signoff after each run |
| `opaltank/stress.py` | the stress bench's figures: every MOS's largest gate-oxide voltage and junction forward bias, from the run's netlist and raw files |
| `opaltank/study.py` | the sizing study: a design variant's benches at the short-form corners and the crossings of passives and transistors |
| `opaltank/bank.py` | a bank's switch words and their capacitance by branch topology (series, shorted, parallel); binary 4-bit by default, the reference paper's 20-state bank as an option |
| `opaltank/route.py` | the router: straight, L and via-stack routes on each metal's track grid, widths for a current, and `route_mirrored` |
| `opaltank/check.py` | the GDS checker (`make check`): common centroids, closed tap rings and no n-channel gate over NWell, found in the GDS |
| `opaltank/rules.py` | the project's own script for the kit's LU.b and wide-line spacings (`make rules`), TopMetal2's exempt inside IND |
| `opaltank/budget.py` | reads `doc/budget.rst` and fails when a run plans past 10 minutes or CI past 60 |
| `opaltank/floorplan.py` | the VCO tile's floorplan: builds each block with its generator, places it, checks the plan and weighs the leads from the coil's ports (`doc/floorplan.rst`) |
| `opaltank/tile.py` | the VCO tile drawn to the floorplan, and the measurement of its drawn leads (`doc/tile.rst`) |
| `opaltank/fill.py` | the kit's own fill script run in place on a tile |
| `opaltank/picture.py` | a PNG of a GDS with the kit's layer properties |
| `design/vco.toml` | the VCO's sizes, chosen by the study in `doc/attempts.rst` |
| `design/characterised.toml` | the primitives' extracted figures at tt, written by `python3 -m opaltank.characterised` |
| `signoff/` | configurations, the locked limits and `pending` |
| `doc/` | design review table (`design_review.rst`), the sizing attempts (`attempts.rst`), the tile's floorplan (`floorplan.rst`), its layout (`tile.rst`, with the picture `vco_tile.png`) and the CI time budget (`budget.rst`) |

## Cross-coupled pairs

A pair is named `xpair_KIND_PLACEMENT_wW_fF_lL`, with the finger width W and length L in nm and F fingers per
device (`xpair_nmos_cc_w2000_f8_l130`). Its ports are `OUTP OUTN S VSS` (nmos) or `OUTP OUTN S VDD` (pmos).
Device A has its drains on OUTP and its gates on OUTN, device B the reverse. Fingers are grouped in units of two
that share a drain and abut their neighbours on shared sources. Placements:

| placement | unit order |
|---|---|
| interdigitated | ABAB... in one row |
| common centroid, 4 fingers | ABBA in one row |
| common centroid, 8 fingers or more | ABBA... over BAAB... in two rows |

Every row ends in a dummy finger at each side with all its terminals on S. The drain and gate buses of OUTP and
OUTN each lie between an S bus and the other tank net's bus, so that the two nets see the same neighbours. The
bulk is tied by a closed ring of ptap1 (VSS) or ntap1 (VDD, inside one n-well).

## Primitives of the tank and its bias

Sizes in a cell's name are in nm. Each primitive is swept in `signoff/prims.toml` and characterised there on
its extracted netlist at the five short-form corners, by its own deck in `benches/` (generated by
`python3 -m opaltank.decks`).

| cell | example | ports | drawn |
|---|---|---|---|
| tail mirror | `mirror_pmos_r30_w6500_l300`, `mirror_pmos_r60_k4_w4875_l300` | `IBIAS TAIL VDD` | K reference units of two fingers (`k`, 1 when absent) among N output units in one row, N over K from 8 to 32, the references on the outputs' centroid, dummy fingers at the ends, one n-well in an ntap1 ring |
| cap_cmim array | `mim_a4x2_s5100` | `TOP BOT` | 4 by 2 units of the given side, a ring of dummy units with both plates on BOT |
| bank switch cell | `swcell_s5300_w12000_f4_l130` | `OUTP OUTN B NB VSS` | a cap_cmim on each tank net, the sg13_lv_nmos series switch between them, and on each switch node an rhigh divider from NB to VSS (about 0.6 VDD when the bit is off) and an sg13_lv_nmos pull-down with its gate on B, mirror images about the cell's axis |
| tank varactor | `varpmos_w2900_f20_l250_c16500` | `TANK VTUNE VG VSS` | a cap_cmim of side C from TANK to the gate of an sg13_lv_pmos whose drain, source and well are on VTUNE, its gate biased from VG through 20 um of rhigh in a p-tap ring on VSS |
| ringed cell | `ringed_p_xpair_nmos_cc_w2000_f8_l130`, `ringed_n_gleft3000_mirror_pmos_r16_w2000_l130` | the inner cell's | the inner cell in a p-tap guard ring on VSS (`p`) or an n-well guard ring on VDD (`n`), strapped to the inner cell's own ring, with a gap only where the name asks (`g` side and width) |
| tank pair | `tankpair_w4375_f24_l130_s5300` | `OUTP OUTN S VSS BP BN` | a common-centroid NMOS pair and a cap_cmim on each side, wired to OUTP and OUTN by `route_mirrored` about the pair's axis |
| bank | `bank4` | `OUTP OUTN B0 B1 B2 B3 VDD VSS` | 15 design switch cells in one column on the tank's axis, bit k of 2^k cells centred on the middle row, an inverter a bit making NB, OUTP and OUTN on TopMetal1 spines drawn by `route_mirrored`; its xschem schematic `cells/bank4.sch` is drawn from the generator's netlist |
| bank half | `bankhalf` | `OUTP OUTN B0 B1 B2 B3 VDD VSS` | one half of the tile's bank: 2 columns of 5 switch cells, bits 3 and 2 in unit cells, bit 1 in 2 half units and bit 0 in 2 quarter units sized for their share of the step (`half_side`, `quarter_side`), every bit point-symmetric about the middle row, with its own inverters; the tile places it twice, once mirrored (Floorplan of the VCO tile, The bank) |
| varactor bias | `tunebias` | `VDD VG VTUNE VSS` | the varactors' gate-bias divider (two rhigh in a p-tap ring on VSS) with its cap_cmim, and VTUNE's decoupling cap_cmim, at the sizes of `design/vco.toml` [varactor], pins on the right edge |
| accumulation varactor | `varacc_w2500_f10_l500` | `G W` | an nmos drawn in an n-well; in `signoff/varactor_acc.toml` only, where its LVS fails openly (design review R8) |

The figures the sizing needs, at tt on the extracted netlists of `signoff run signoff/prims.toml` (2026-12-24):
the design's mirror (60 over 4) delivers 5.8 % under its ratio with TAIL 0.3 V under VDD; the 5.1 um MIM unit
reads 1.06 to 1.08 times its area at 1.5 fF/um2; the design's switch cell (`swcell_s5300_w12000_f4_l130`) has
50.3 ohm on, 22.1 fF on and 6.6 fF off; the design's varactor (`varpmos_w2900_f20_l250_c16500`), its gate
biased at 0.12 VDD, gives 66.9, 106.2 and 119.0 fF from TANK at VTUNE 0.3, 0.6 and 0.9 V on the quasi-static
model. `python3 -m opaltank.characterised` writes these
figures, and what the layout adds to the schematic, into `design/characterised.toml`, which
`python3 -m opaltank.study --parasitics` adds to a variant's netlist.

## The VCO's schematic

`make netlists` (`python3 -m opaltank.vco`) writes `cells/vco.sch` and `cells/bank4.sch`, netlists them with
xschem into `cells/vco.spice` and `cells/bank4.spice` and writes the inductor's model for the same geometry. The
VCO's ports are `VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS`:
a complementary cross-coupled core (sg13_lv_nmos and sg13_lv_pmos), a PMOS tail mirrored from the current drawn
out of IBIAS, a binary bank of 4 bits of cap_cmim and sg13_lv_nmos series switches with their bias devices, a
sg13_lv_pmos varactor on each tank net coupled through a cap_cmim, and the kit's inductor2 with its substrate pin
on VSS, simulated by the lumped model. The bank is the tile's two bank halves, device for device. To try a
variant at chosen corners:

    python3 -m opaltank.study --set varactor.coupling_side=15 --corners tt,slow_cold_low --jobs 2 --out /tmp/study

## The VCO's benches

The benches in `benches/` are generated by `python3 -m opaltank.decks`, and signoff runs each at every corner
point with `python3 -m opaltank.benchpost` or `python3 -m opaltank.stress` reading its waveforms.

| bench | one run | figures |
|---|---|---|
| `op` | .op and two .ac per code, core on and off | `gm_rp_min`, `coil_r_rise_pct` |
| `tune` | a transient from its own operating point at each VTUNE of 0.3, 0.6 and 0.9 V, stepping the 16 codes | `f_min_ghz`, `f_max_ghz`, `overlap_min_pct`, `step_ratio_min`, `step_ratio_max`, `swing_min_vpp`, Kvco per code |
| `supply` | the same at VTUNE 0.6 V for VDD and VDD -/+ 60 mV | `i_core_ma`, `pushing_mhz_per_v` |
| `startup` | a VDD step and a 200 uA differential kick, codes 0 and 15, 200 ns | `t90_ns` and each settled amplitude |
| `stress` | 10 ns of settled oscillation at codes 0 and 15 and VTUNE 0.3 and 0.9 V, every node saved | `device_voltage_v`, `junction_forward_v`, `drain_source_v` |

A transient settles for 40 ns and holds each code 12 ns. Frequency is taken from the last 20 periods of a state
and swing from the last 10. VTUNE and VDD never step inside a run, because the varactor's gate bias settles with
30 to 90 ns after a step (design review, V2 and V5). The frequency is corrected for the trapezoidal rule's phase
lag at the run's own time steps (0.21 % at 5 GHz and 5 ps), and `tests/test_vco_tune.py` holds it against a run at
1.25 ps. The stress bench finds every MOS of the netlist that signoff simulates, so it judges the schematic and an
extracted netlist alike, and prints the worst device and terminal pair of each state in its log.

`signoff/vco_full.toml` is the full characterisation: the locked `vco_full.limits.toml` at tt and at ss and ff
with each passive corner, at 1.08 and 1.32 V and -40 and 125 C. Its tune bench is `benches/tune_full.sp`, which
adds VTUNE 0.45 and 0.75 V for Kvco. It runs outside CI with `make full`, whose `signoff run
signoff/vco_full.toml` took 34 minutes on 4 cores on 2026-12-24.

## The VCO tile

![The VCO tile](doc/vco_tile.png)

`python3 -m opaltank.tile` draws the tile from `design/vco.toml` to the floorplan, and `python3 -m opaltank.fill`
runs the kit's fill script on it; `make gds` does both. The coil is the kit's inductor2 PCell; below it sit the
PMOS and NMOS pairs on the axis, a bank half and a varactor on each side, the tail mirror, a routing channel and,
outside the tile's p-tap ring on the left, the varactors' bias. The picture leaves out the fill. OUTP and OUTN
reach the core, bank and varactors on two TopMetal1 leads, 20 um wide and 10 um apart, with the pairs' stacks
drawn by `route_mirrored` and the bank's far nets crossing on TopMetal2 (Layout of the VCO tile).

| figure | value | from |
|---|---|---|
| DRC, the kit's full deck with density on | no violation | `signoff run signoff/vco.toml`, 2026-12-24 |
| LVS | 213 devices and 10 ports match, the inductor2 as a three-terminal device | the same run |
| drawn leads, capacitance-weighted | 65.0 um against the model's 65 um | `python3 -m opaltank.tile --leads build/gds/vco.gds` |
| area | 430640 um2 with a 200 um fill border, 121364 um2 without, against 80000 (stretch row) | the same run |

The border is there because the coil's no-fill octagon is over half of the bare tile, and the kit's fill can't
lift the rest to the deck's global densities (Layout of the VCO tile, Fill and density). Magic can't extract the
inductor2, so the spec rows on the tile wait for the project's own extracted netlist.

## The inductor model

`python3 -m opaltank.models.inductor` writes or prints the lumped pi model of an inductor2 spiral. The four
geometry arguments are required, and at least one of `--out` and `--report` must be given.

| argument | meaning |
|---|---|
| `--turns N` | number of turns |
| `--width W` | trace width in um |
| `--spacing S` | spacing between turns in um |
| `--diameter D` | inner diameter in um |
| `--out FILE` | writes the model library to FILE |
| `--report` | prints the inductance and dc resistance of each part at typical and 27 C, then R_dc, R_ac, Q and Rp / 2 at 5 GHz at each passive corner (bcs, typical, wcs) and at -40, 27 and 125 C |

For the design's coil in `design/vco.toml`:

    python3 -m opaltank.models.inductor --turns 2 --width 12 --spacing 2.1 --diameter 168 --report
