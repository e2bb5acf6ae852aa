# cedar-peak

cedar-peak sizes, draws and signs off broadband gain stages for optical links on IHP SG13G2. Its central block is the positive-capacitive-feedback (PCF) cascode differential pair of "A wideband amplifier topology based on positive capacitive feedback" (Section 2), with the plain cascode pair beside it as the baseline. One sizing record describes a cell completely, and the schematic and the layout are generated from it, so the views cannot drift apart. The same tool is to size the charge pump and loop filter of the clock PLL, which is not built yet.

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind. Each installs what it needs first.

| command | what it does |
|---|---|
| `make signoff` | sizes the default 50 ohm design, writes its netlists and layouts under build/, extracts them with klayout-pex for the fault that reads that extraction, and runs the sign-off on them |
| `make test` | runs the tests |

`tools/install` installs the Python package with its dependencies (numpy, scipy, sympy, jinja2, spicelib, gdstk, klayout, pytest and pytest-xdist) and any of make, rsync, patch, ngspice, KLayout, Magic and Netgen that the machine lacks. It also builds build/kpex-venv, a Python 3.12 environment with klayout-pex 0.11.1 for the design-loop extraction, from the Python 3.12 of pyenv or of PATH. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`.

The sign-off command `signoff` is required and comes with the machine. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints in full.

## The cells

| cell | what it is |
|---|---|
| pcf_stage | the PCF cascode pair, Q1 input pair, Q2 cascode, Q3 follower, C from each follower emitter to the Q2 emitter of its own half, and an offset-cancellation loop |
| cdp_stage | the same stage without C, at the same currents and with the same loop |

Both cells have the ports below.

| port | direction | function |
|---|---|---|
| inp, inn | input | differential input, dc coupled |
| outp, outn | output | differential output, able to drive an identical stage |
| ibias | input | 100 uA reference current into the block |
| vcc | supply | 3.3 V |
| vee | supply | ground and substrate |

## Commands

| command | output |
|---|---|
| `cedar-peak size --source 50` | the sizing records cells/pcf_stage.json and cells/cdp_stage.json, with each npn13G2 group's self-heating rise at the hot corners, and the report cells/sizing.md, from the frontier table and the wiring of the last extraction |
| `cedar-peak wiring NETLIST` | cells/pcf_stage.wiring.csv, the lumped wiring capacitance of an extraction by Magic, for the sizing |
| `cedar-peak frontier` | cells/frontier.csv, doc/frontier.svg and the table of doc/frontier.md, the offset and bandwidth frontier of the stage with its loop over the count and Nx of Q1 |
| `cedar-peak netlist` | cells/pcf_stage.spice and cells/cdp_stage.spice from the records |
| `cedar-peak layout` | build/gds/pcf_stage.gds and build/gds/cdp_stage.gds |
| `cedar-peak devices --ic-ma 0.25 --vce 0.6 --corner tt` | gm, r_pi, C_pi, C_mu, C_CS, r_o and r_b of one npn13G2 instance, from ngspice |
| `cedar-peak predict` | the project's nodal model and equations (2) to (7) of the PCF paper against ngspice on the schematic at the nine pairings of cornerHBT and cornerRES, in build/predict/study.md |
| `cedar-peak extract pcf_stage cdp_stage --corner tt slow_hot` | build/pex/CELL.spice from klayout-pex (or the own estimate where klayout-pex is missing), and the ac and dc benches on it in build/pex/CELL/table.md |
| `cedar-peak rules pcf_stage cdp_stage` | LU.b and the wide-line spacing rules measured on each layout by the project's own KLayout script, in build/rules/CELL.txt |
| `cedar-peak currents pcf_stage cdp_stage` | every cut, contact, wire and rppd body of each layout held to the kit's current-density limits, in build/currents/CELL/report.md |
| `cedar-peak compare pcf_stage` | the rows on the sign-off netlist against the design-loop netlist, corner by corner, in build/pex/pcf_stage/compare.md |
| `cedar-peak bench DECK --figures NAME --netlist N --header H --folder F` | the named figures of a bench deck on one corner's netlist, from the first clean run of the solver ladder, as the sign-off's psrr and offset benches run it |

The records, schematics, sizing report, frontier table and wiring table are committed, and the sizing reads the last two. After a change of layout, `make wiring` after a sign-off run writes the wiring table again, and `cedar-peak size` then sizes on it. `make rules`, `make extract`, `make currents` and `make compare` run those commands on both cells, and CI runs them after the build. The rule script, the current-density check and the comparison fail CI on a violation, and on a disagreement of the two extractions that has no row in signoff/pending. `make all` writes them again under build/cells, and the sign-off's rebuilt check holds the committed ones equal to those. `make study` runs `cedar-peak predict` on the records under build/cells, and fails when a pairing misses the 20% limits with either model without a row of that model in signoff/pending. doc/model.md describes both models and their accuracy. Bad input, such as a source resistance of zero or less, an unknown option or corner, a garbled record or netlist, a failed ngspice run or an unset PDK_ROOT, ends with a one-line error and a non-zero exit and leaves every earlier output as it was.

## Sign-off

signoff/pcf_stage.toml includes signoff/pcf_stage.limits.toml, an unchanged copy of the locked specification. Both cells are extracted with wire resistance (`parasitics = "rc"`). The benches are plain ngspice decks in benches/, and every sign-off simulation runs with KLU, a gmin of 1e-11, a dynamic gmin stepping that lowers gmin by a factor of 2 a step and a shunt of 1e12 ohm at every node, because the extracted stage with its offset loop found its operating points slowly or not at all without them. About one mismatch run in a thousand still finds no operating point with these settings, and which one changes with the order in which Magic writes the devices of its extraction. The mismatch benches, psrr and offset, therefore run through `cedar-peak bench`, which runs the deck with the sign-off's settings and, where ngspice fails, again with one setting changed at a time, and prints the figures of the first run that ends clean. signoff takes those figures as printed. `tools/node_orders.py` runs the mismatch runs again on shuffled device orders.

| bench | figures |
|---|---|
| dc | idd_ma, vce_max_v, vce_min_v, mos_v_max_v, standby_mos_v_max_v |
| ac | gain_db, bw_ghz, peaking_db, and from a second sweep of 1 Hz to 200 MHz the offset loop's hp_mhz, loop_gain and loop_peaking_db |
| psrr | psrr_db, the least ratio of differential gain to supply-to-differential-output gain from 1 Hz to 1 GHz |
| offset | vos_mv, the differential output offset over the differential gain at 100 MHz |
| step | overshoot_pct, for a 20 mV differential step with 2 ps edges |
| loop | ringing_pct and loop_gain, from the output's recovery over 100 us after a 2 mV differential step at 0.1 us |
| model | bw_error_pct, peaking_error_pct of the nodal model, from `cedar-peak predict` on the extracted netlist, with the figures of equations (2) to (7) beside them |

Two rows of the project's own hold the offset-cancellation loop: loop_corner keeps the closed-loop high-pass corner at or under 1 MHz, and loop_stability keeps the ringing of the loop's recovery under 10%. benches/startup.sp is run by hand. It ramps ibias from zero over 2 us and prints the output offset the loop settles to (final_mv), the time it takes to come within 0.5 mV of it (settle_us) and the output's excursion after the ramp (excursion_mv).

The sign-off run also plants six faults, each a patch under tests/faults/ applied to a copy of the project. Each was first run by hand on a copy, and each entry names a check that the copy really fails.

| fault | what the patch does | must fail |
|---|---|---|
| single_cut_rc_feed | leaves the vcc head of one load resistor on a single Via1 cut | `cedar-peak currents pcf_stage` |
| doubled_c, doubled_c_step | the netlist generator, and through it the layout, doubles the area of C after the sizing | the peaking row, and in the second entry the stability row |
| no_cascode_views | the layout generator leaves Q2 out, keeping the metal of its pins, and joins its emitter to its collector | the breakdown row (the copy also fails the headroom row, since the joined net sits at 0 V across the missing Q2) |
| no_cascode_sizing | the sizing leaves Q2 out of the circuit it checks | `cedar-peak size`, which must stop naming the breakdown check |
| no_guard_ring | the layout generator leaves the guard ring and its fingers out | `cedar-peak rules pcf_stage`, which must fail with `pcf_stage breaks LU.b`. The kit's DRC and LVS pass this copy, a miss listed in signoff/pending |

Every row, bench, fault and cell of the specification that is not met or not built yet has a row in signoff/pending, with its reason. No release is cut while that list holds a row.

## Continuous integration

`.ci/run` runs the steps of .ci/steps.toml through .ci/steps.py and then prints signoff/pending whole. A step starts as soon as every step in its `after` list has passed, so the steps that do not read each other's output run side by side. A step beside another calls make with `-o` on every prerequisite that another step owns, so that no step redraws build/gds or sizes into build/cells under another.

| step | after | command | reads |
|---|---|---|---|
| setup | | `make setup` | pyproject.toml, tools/install |
| tests | setup | `make -o setup test` | the sources and tests/ |
| build | setup | `make -o setup all` | cells/ |
| rules | build | `make -o setup rules` | build/gds |
| extract | build | `make -o setup -o layouts extract` | build/gds, cells/*.spice |
| study | build | `make -o setup -o records study` | build/cells |
| currents | extract | `make -o setup currents` | build/pex, build/gds |
| signoff | extract | `signoff run signoff/pcf_stage.toml` | build/gds, build/cells, and build/pex through the fault single_cut_rc_feed |
| compare | extract, signoff | `make -o setup compare` | build/pex, build/signoff |

Each step writes its output to build/ci/STEP.log, which the runner prints whole when the step ends, followed by the step's wall time and processor time. The processor time is the user and system time of the step and of every process that it waited for. A step fails the run when it exits non-zero, is killed by a signal, leaves no log, or cannot start because a step that it comes after failed. The runner then names every failed step and exits with the status of the first of them in the file's order. The sign-off takes every core (`signoff run -j` sets fewer), and the runs of the current-density check beside it share them.

### Time table

Both runs were `.ci/run` on a clean clone of commit 0ac88c0 with an empty HOME. The eight-core run had the machine to itself, and the two-core run was held to two of its cores by `taskset -c 0,1 .ci/run`. Every step passed, and the sign-off ended SIGNOFF OPEN with every failure in signoff/pending.

| step | eight cores, wall s | eight cores, processor s | two cores, wall s | two cores, processor s |
|---|---|---|---|---|
| setup | 33.5 | 32.0 | 24.2 | 22.7 |
| tests | 130.9 | 350.3 | 315.2 | 305.3 |
| build | 140.3 | 247.0 | 242.3 | 226.1 |
| rules | 3.0 | 3.4 | 6.1 | 3.0 |
| extract | 284.6 | 1064.7 | 579.8 | 1038.7 |
| study | 13.2 | 53.4 | 79.5 | 52.6 |
| currents | 51.4 | 180.5 | 191.3 | 190.7 |
| signoff | 501.9 | 3016.3 | 1876.5 | 3414.8 |
| compare | 0.8 | 2.1 | 1.0 | 1.2 |
| whole run | 961.1 | 4949.9 | 2723.8 | 5255.2 |

The whole run took 16 minutes on eight cores and 45.4 minutes on two, within the 20 and 60 minutes that CI is given, and 0.4 minutes over the 45 minutes aimed at on two cores. The table at commit 34ddf6c gave 19.6 and 46 minutes. On two cores the wall time is at least half the processor time. The design review's bound of 40 minutes on two cores is not met yet, and pending row `open:review:two_core_hour` holds it. The neighbour bench and the charge pump's sign-off are not built yet, so their share of the table cannot be estimated from a processor time. Each issue that adds them measures this table again before it lands.

## Tools

The scripts in tools/ give second opinions and are run by hand.

| script | output |
|---|---|
| `python3 tools/corner_table.py FILE` | the worst figure of each row at each corner, from a sign-off values file |
| `python3 tools/feed_resistance.py` | the resistance from the vcc port to one Rc head by hand, against both extractions |
| `python3 tools/wire_sensitivity.py` | the bandwidth on klayout-pex's netlist with the wire resistance of one net taken out at a time |
| `python3 tools/currents_schematic.py pcf_stage` | the branch currents of the extracted netlist against the schematic at tt |
| `python3 tools/half_circuit.py FOLDER` | the error of each step from equations (2) to (7) to the transistors, at tt, at the pairing where the equations miss most, and at all nine pairings |
| `python3 tools/device_y.py FOLDER` | one npn13G2 built as the nodal model builds it against ngspice's y-parameters from 1 GHz to 100 GHz |
| `python3 tools/model_speed.py FOLDER` | the time of one evaluation of each model against one ngspice .ac run |
| `python3 tools/node_orders.py FOLDER --bench BENCH` | the mismatch runs of one bench in a folder of signoff again on shuffled device orders of their netlist, and the runs that found no operating point |
| `python3 tools/junction_attempts.py` | the hottest junction at the hot corners with the 1 mA cascodes at Nx of 1, 2 and 4, on the committed record |
| `python3 tools/loop_hand.py` | the offset loop's gain and high-pass corner at tt by hand, from the operating point's gm and gpi, against the ac bench |

## Documents

doc/pcf_stage.md describes the stage, doc/model.md its two small-signal models, doc/frontier.md the offset and bandwidth frontier and the decision on the offset-cancellation loop, and doc/design_review.rst holds the project's table of the design review's findings and what covers each.
