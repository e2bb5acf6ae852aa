Design review findings
======================

The design review of the first plan found nine faults, and a second reading of the plan added more cases. The table gives each failing case, its severity, the fix taken in the design or the reason for none, and the test, run or pending row that covers it. A pending row names the entry of signoff/pending that holds the finding open.

The runs named below are ``signoff run signoff/pcf_stage.toml`` (the sign-off run, on the extracted netlists at the five corners) and ``signoff sim signoff/pcf_stage.toml BENCH --schematic`` (a schematic run while designing).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Vcas from a diode on vcc leaves V_CE1 near 0.25 V and V_CE2 over 1.4 V.
     - high
     - Vcas is referenced to the tail node through an rppd and a diode-connected npn13G2 fed from vcc through a second rppd, and bypassed with cap_cmim.
     - The headroom and breakdown rows of the dc bench at every corner and at 3.135 V, 3.3 V and 3.465 V, in the sign-off run.
   * - 2
     - Offset and bandwidth do not both close at 125 C.
     - high
     - The frontier study maps offset sigma against bandwidth and gain over the counts of Q1, Q2 and Q3 and the tail, on klayout-pex extractions of each point. No point meets both rows without the loop, so the stage gained the offset-cancellation loop. The study then mapped the stage with its loop over the count and Nx of Q1, and the sizing takes the widest point within the 1.7 mV aim whose Q1 count the layout draws as a common centroid, four Q1 of Nx=1, four Q2 and four Q3 a side.
     - "Offset and bandwidth frontier of pcf_stage", and the offset row of the sign-off run at every corner with 40 samples, met at 1.06 mV sigma at gain_low.
   * - 3
     - Gain falls under 12 dB at gain_low with a fixed reference.
     - high
     - ``cedar-peak size`` takes the least whole-ohm Rc that gives the gain row and 0.5 dB at gain_low, inside the 8.0 mA core budget, and checks the supply current at every corner and supply.
     - The gain and supply_current rows of the sign-off run, and ``test_gain_closure_takes_the_least_whole_ohm`` and ``test_supply_current_just_past_the_row_ends_the_sizing`` in ``test_procedure.py``.
   * - 4
     - The no-cascode fault in the sizing crashes its own build, and a bench that names Q2 voids its runs.
     - high
     - Two fault entries. ``no_cascode_views`` leaves Q2 out of the layout and joins its emitter to its collector with a Metal1 bridge, and must fail the breakdown row. A run by hand with ``signoff sim`` on a copy of commit 5569c7c carrying that patch gave 1.77 V at fast_cold and 3.465 V, and the sign-off run of ``.ci/run`` at commit bfeee20 caught the fault. ``no_cascode_sizing`` leaves Q2 out of the sizing's circuit, and ``cedar-peak size`` must stop naming the breakdown check. The benches read only ports and nets that the layout labels, and name no device.
     - Both [[fault]] entries of the sign-off run, and ``test_benches.py``, which runs the benches on fixtures that hold no device at all.
   * - 5
     - The kit's LU.b rule does not notice a missing guard ring.
     - high
     - The layout draws a contacted ptap guard ring on vee. The project's own LU.b script is not written yet.
     - ``test_layout.py`` checks that the ring is present and contacted. The script and its fault are pending in ``unbuilt:check:own_rules`` and ``unbuilt:fault:no_guard_ring``.
   * - 6
     - With ibias at zero, a follower sink's sg13_lv_nmos sees about 2.8 V.
     - high
     - Every sg13_lv_nmos source sits under an npn13G2 cascode whose base is held one V_BE and one rppd drop above vee, with or without bias current.
     - The standby_stress row of the dc bench at 3.3 V and 3.465 V, in the sign-off run.
   * - 7
     - The thin-oxide stress was never checked at 3.465 V.
     - medium
     - The stress, breakdown and headroom rows hold at 3.135 V, 3.3 V and 3.465 V.
     - The mos_stress row of the dc bench at the three supplies, in the sign-off run.
   * - 8
     - The supply current bench read both stages.
     - medium
     - The load stage has its own supply and ibias, and the bench reads the vcc source of the stage under test, which also feeds its ibias.
     - The supply_current row, and ``test_dc_counts_ibias_once`` in ``test_benches.py``.
   * - 9
     - The doubled-C fault could stop the sizing.
     - medium
     - The patch doubles the area of C in the netlist generator, which the layout follows, and the fault's build draws the views from the committed record without sizing again.
     - The ``doubled_c`` and ``doubled_c_step`` [[fault]] entries of the sign-off run, which must fail the peaking row and the stability row. A run by hand with ``signoff sim`` on a copy of commit 25266cb gave 5.64 dB of peaking and 39.9% of overshoot at peak_high, and the sign-off run of ``.ci/run`` at commit bfeee20 caught both entries.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Beside the logic, the stage's pins see about 1.6 V peak to peak, so the supply reaches about 4.1 V, while the neighbour row judges only a ratio. A dc run of the schematic at a steady 4.1 V gave a largest V_CE of 1.57 V at tt and 1.76 V at slow_hot, over the 1.4 V limit, with the MOS voltages under 0.95 V.
     - high
     - Not built yet. The neighbour bench is to report the peak V_CE, the peak MOS voltages and the pin-to-pin supply range over its transient, held to the breakdown and mos_stress limits and to 3.3 V within 5%, with damped decoupling sized for that.
     - Pending rows ``pcf_stage:spec:neighbour`` and ``unbuilt:bench:neighbour_stress``. The 4.1 V figures came from ``signoff sim signoff/pcf_stage.toml dc --schematic --corner tt --at vdd=4.1`` and the same at slow_hot, on the schematic of commit 6002026.

Third review
------------

The third review read the wiring and offset-loop changes of the plan. Entry 12 belongs to the offset loop, which is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A current-density check that reads one corner sees the least current of the rppd-set branches.
     - medium
     - ``cedar-peak currents`` takes the operating point at every corner at 3.465 V and holds each branch at its largest current. In this design the mirrors set every large branch, and the largest currents came at fast_cold.
     - ``make currents`` in CI on both cells, and ``test_a_branch_is_held_at_its_larger_corner`` in ``test_currents.py`` with unequal currents in both orders.
   * - 11
     - The check leaves out rppd bodies and cannot read the kit's contact bars.
     - medium
     - The check holds each rppd body to 1.2 mA/um of its width, counts a contact bar as its length over the 0.34 um contact pitch, and fails on any cut it cannot classify. The check found the follower sink rppd of 2 um with five contacts a head carrying 1.94 mA against 1.5 mA, so the sizing now takes each rppd width from its head contacts as well as its body (3.4 um, nine contacts).
     - The tests of ``test_currents.py`` (a case just past each limit, a contact shape of no known size) and ``test_rppd_width_gives_each_head_the_contacts_its_current_needs`` in ``test_sizing.py``. The planted single-cut case is the fault ``single_cut_rc_feed`` of the sign-off run.
   * - 13
     - The switch of sign-off to wire resistance cannot land alone, because the bandwidth row met with capacitance only fails with resistance.
     - medium
     - The via arrays sized from the record's branch currents, the supply straps, the load resistors beside the follower axis and the 3 by 3 via stacks of every cap_cmim terminal landed together with ``parasitics = "rc"`` for both cells.
     - The sign-off run with resistance, and the attempts in "pcf_stage and cdp_stage", Section Wiring. klayout-pex's netlist misses the bandwidth row at slow_hot and gain_low, which stands in ``miss:extract:pcf_stage:bandwidth:slow_hot`` and ``miss:extract:pcf_stage:bandwidth:gain_low``.

Fourth review
-------------

The fourth review read the plan's error amplifier in the offset loop, and entries 12 and 14 to 17 were built with the loop. Entry 12 is listed here with them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A 1 mA correction pair alone gives a loop gain near 1 at gain_low, which halves the offset only to about 1.8 mV before the pair's own offset.
     - medium
     - An error amplifier and a follower a side drive the correction pair. ``cedar-peak size`` measures the loop gain at every corner from the loaded operating point, as the ratio of the gain at 100 MHz to the gain at 1 Hz less one, and reports it in cells/sizing.md, from 3.74 at gain_low to 23.3 at peak_high on the schematic.
     - The offset row at every corner with 40 samples in the sign-off run, the loop table of cells/sizing.md, and ``python3 tools/loop_hand.py``, which sets the loop gain at tt by hand against the ac bench.
   * - 14
     - Driving the correction pair's bases straight from the amplifier's loads, the amplifier's gain collapses on the pair's r_pi.
     - high
     - Two follower npn13G2 a side buffer the amplifier, whose eight instances a side also divide its own offset. The loop gain is measured on the loaded circuit.
     - The offset row of the sign-off run, and the loop table of cells/sizing.md.
   * - 15
     - A direct coupling fits the amplifier and the correction pair into the V_CE window only for a load within about 3%.
     - high
     - The amplifier's loads hang from vcas, which follows the output common mode, with the followers' bases on a tap 0.16 V under vcas, so the followers shift the level by one V_BE. Each follower's collector is fed through an rppd. Every net of the loop is labelled, and the dc bench reads the V_CE of every loop device.
     - The breakdown, headroom, mos_stress and standby_stress rows at every corner and supply in the sign-off run, and the sizing's dc checks, which read every npn13G2 and sg13_lv_nmos of the schematic.
   * - 16
     - A gm-C integrator sized by the corner rule leaves about 5 degrees of phase margin, and no bench sees it.
     - high
     - The amplifier has resistive loads, so the filter's rppd strings and capacitor are the loop's one dominant pole. The sizing stops when the high-pass corner at any corner or the crossover at the corner of largest loop gain passes 1 MHz, or when the loop's recovery rings 10% or more.
     - The project's rows loop_corner (the ac bench's hp_mhz) and loop_stability (the loop bench's ringing_pct) at every corner in the sign-off run, and the sizing's loop checks with their tests in ``test_procedure.py``.
   * - 17
     - One Q1 a side at 2 mA runs above the model's temperature range.
     - low
     - ``cedar-peak size`` reads the thermal node of every npn13G2 at the hot corners and at every supply, and writes each group's largest rise into the record and cells/sizing.md. The 1 mA cascodes of the tail, the follower sinks and the correction tail take Nx=2, which lowered the largest rise from 13.4 K to 6.9 K. The frontier maps Q1's count and Nx with Q1's rise. The hot corners are themselves at 125 C, so no junction that dissipates can stay at or under 125 C, and the check ends the sizing only at an ambient under 125 C.
     - ``tests/test_heating.py``, which holds the thermal node to the kit's rth times the dissipated power by hand at Nx=1 and Nx=4, and pending row ``unmet:check:thermal_rise`` with the hottest junction and three attempts ("Offset and bandwidth frontier of pcf_stage", Self-heating).

Review of the built loop
------------------------

One reviewer read the specification and the changed plan of the loop and ran about 1,700 ngspice decks of its own, which are not kept, on the schematic of the first built loop in the working tree before commit 07f84b6. That loop had a tap drop of 0.11 V, 4.5 pF and V_CE1 set at 0.70 V, and the fixes below changed those values.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The correction tail's cascode XQKS0 falls to 0.388 V, 0.393 V and 0.399 V of V_CE in mismatch samples 3, 37 and 30 at peak_high and 3.135 V, under the 0.4 V headroom limit, with 0.421 V without mismatch.
     - medium
     - V_CE1 is set at 0.75 V, which lifts the correction pair's emitters by about 50 mV.
     - The headroom row at every corner and supply in the sign-off run, which runs without mismatch. ``signoff sim signoff/pcf_stage.toml dc --schematic --corner peak_high --samples 40 --at vdd=3.135`` on the working tree before commit 07f84b6 gave a least V_CE of 0.452 V over the 40 samples.
   * - 19
     - A 120 mV differential input held for 10 us and then removed leaves the output at -154 mV for about 4 us at peak_high, because the filter capacitor charges while the correction pair sits at its limit.
     - medium
     - None. The specification names no input overload or recovery time, and clamps across the capacitor would not conduct below one V_BE.
     - Pending row ``open:review:overload_recovery``.
   * - 20
     - With the input driven past the correction range, the amplifier's conducting side falls to 0.098 V of V_CE at slow_hot and 3.465 V, and its other side reaches 1.427 V to 1.455 V at fast_cold and peak_high. Forced there, the amplifier's tail cascode XQES0 reaches 1.451 V at gain_low and 3.465 V.
     - medium
     - None. The stress rows hold the stage with its input at its own output common mode, and the stage without the loop reaches 1.500 V under a 300 mV overdrive too.
     - Pending row ``open:review:loop_limit_stress``.
   * - 21
     - The loop gain is 2.6 at gain_low and 3.5 at slow_hot, against 16 at peak_high, and the offset sigma at gain_low is 1.288 mV, a quarter of its variance from the loop's own devices (followers 0.379 mV, amplifier pair 0.339 mV, correction pair 0.263 mV).
     - low
     - The tap drop was raised from 0.11 V to 0.16 V and the filter capacitor from 4.5 pF to 5 pF, which raised the loop gain at gain_low to 3.75 with the crossover at peak_high still under 1 MHz.
     - The offset row at every corner with 40 samples in the sign-off run.
   * - 22
     - At fast_cold and 3.135 V, mismatch sample 9 finds no operating point, where the stage without the loop converges. A nodeset on lpp and lpn or a shunt of 1e12 ohm at every node converges to -0.015 mV, and a transient of the same sample settles to the same state.
     - low
     - The circuit has one state and the failure is the solver's. On other device orders of Magic's extraction about one mismatch run in a hundred failed at 3.3 V too, so the sign-off's dynamic gmin stepping lowers gmin by a factor of 2 a step, where ngspice's default is 10, and a shunt of 1e12 ohm sits at every node. CI's device order still lost one run of each mismatch bench, so psrr and offset run through ``cedar-peak bench``, which tries the sign-off's settings and then one change of them at a time.
     - The offset and psrr rows of the sign-off run, whose runs fail the row if no rung finds the operating point, ``tools/node_orders.py`` on shuffled device orders, and the ladder on two of Magic's device orders ("pcf_stage and cdp_stage", Benches and Results).
   * - 23
     - V_CE passes 1.4 V while ibias rises (1.860 V in XQFSp0 at a tenth of its current, 2.064 V in XQSp0), with no ibias current, and for tens of nanoseconds in the error amplifier pair under a fast supply ramp.
     - low
     - None. The breakdown row holds the biased stage, the devices carry little current before it is biased, and a slow supply ramp keeps every V_CE under 1.4 V.
     - Pending row ``open:review:startup_vce``.

Differences from the plan
-------------------------

The plan has scipy.optimize search the model and ngspice confirm the chosen point. ``cedar-peak size`` searches ngspice directly, with scipy's brentq for Rc and a bisection over whole femtofarads for C, because the peaking that decides C moves by about 0.15 dB a femtofarad near the target, while the model's bandwidth and peaking at twice C miss ngspice's by more than 20% at several pairings ("Small-signal model of the PCF stage"). Each search takes under ten runs of a few seconds.

The plan's no-cascode fault in the views patches the netlist and layout generators. The layout generator routes its rows around the Q2 of the schematic, and with Q2 gone from the netlist it stopped on crossing verticals or on the Metal4 spacing of outn and c2p, which is a crash and no catch. The patch therefore leaves Q2 out of the layout alone, keeping the metal of its pins, and the committed schematic keeps Q2. The layout then differs from the schematic, so the sign-off keeps the labels c1 and c2 of the joined net readable for the dc bench.

The sizing's checks of the plan cover equation (1), the V_CE window and the MOS stress, and a failed check ends the sizing. Entry 17 of the design review adds a check of each junction's thermal-node rise at the hot corners. That check ends the sizing only where the hottest ambient lies under 125 C, because at an ambient of 125 C any junction that dissipates passes the model's 125 C, and no record could be written. Its breach stands in pending row ``unmet:check:thermal_rise``.

The plan's loop drives the correction pair's bases from the followers alone. Through the pair's C_mu and the followers' output resistance, the signal on the Q2 emitters then came back as collector current, about 76 fF more on each Q2 emitter, which damped the peaking of C and which the model of the PCF paper does not hold. The model rows failed at tt and slow_hot on the first sign-off run of the loop, by 27% of 1 dB. A 1 pF cap_cmim between the two bases removes that path in the signal band and adds a loop pole near 160 MHz.

The plan biases each cascode base from vcc through a divider. In a first schematic run with a plain rppd divider of 60 uA, the base current of the 8 mA of cascodes pulled the bases down to 1.05 V at slow_hot, the source drains fell to 0.25 V, and a sink cascode reached 1.49 V at 3.465 V. The divider's lower leg is therefore an rppd in series with a diode-connected npn13G2, carrying 200 uA, so that the drains sit near the drop across that rppd at every temperature. The bias networks then draw about 0.28 mA instead of the plan's 0.15 mA, within the 10 mA supply row.

The plan's nodal model holds the paper's half circuit with each device at its internal nodes and the wiring capacitance as the paper's model takes it. With those elements alone it missed the schematic's peaking by 41% to 86%, because the half circuit has no place for the load stage's own response, the follower sink or the loop's sense string. The nodal model therefore places the load stage as a second half circuit, the follower sink's rppd and cascode, and the first segment of the sense string ("Small-signal model of the PCF stage", Error split). On the extracted netlist, the wiring lumped onto each net as the paper takes it left the bandwidth 5% to 7.5% high and the peaking up to 21.6% of 1 dB high at slow_hot, so the nodal model places the first half's wiring on the pieces of its nets, joined by their wire resistors.

Review of the clock neighbour and CI plan
-----------------------------------------

The fifth review read the plan's paragraphs on the package layout, the charge pump and CI, and the CI script, and numbered its findings from 24. Entries 24 and 26 belong to CI and are built. Entry 25 belongs to the charge pump, entry 27 to the bwx bench, entry 28 to the behavioural loop and entry 29 to the package move of the first clock-neighbour issue, none of which is built, and the pending rows of those parts hold them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Side by side only fills idle cores, so on two cores the wall time is at least the processor time over two, about 110 minutes for the 219 processor-minutes that a clean-clone run of commit 65d6e47 took, and nothing printed the processor time.
     - high
     - ``.ci/run`` starts its steps through ``.ci/steps.py``, which prints the wall and processor time of every step and of the whole run. The processor time was cut where it was spent twice or lost. The current-density check tries the shunt that converges first, where the plain setting failed at two corners after about a minute each, in its own run and in both of the sign-off's runs of it. The offset bench takes its operating point from its .ac run. The model study no longer sizes the stage again. No row, sample, corner or fault was dropped.
     - The time table of the README, from a clean clone at eight cores and one held to two cores, and ``tests/test_ci_steps.py``.
   * - 26
     - The sign-off's fault single_cut_rc_feed runs ``cedar-peak currents`` on a copy that reads ``build/pex``, so a sign-off beside an unfinished extraction would blame the fault. ``make extract`` redraws ``build/gds`` and ``make study`` sizes into ``build/cells``, which the sign-off reads.
     - medium
     - The sign-off and the current-density check start after the extraction, and the comparison after the sign-off. A step beside another calls make with ``-o`` on every prerequisite that another step owns.
     - ``tests/test_ci_steps.py`` (a step that fails among passing ones, a killed step, a step whose log goes missing, and steps after a failed one, each of which fails the run), and the green clean-clone runs of the time table.

Review of the model and operating-point repairs
-----------------------------------------------

The sixth review read the plan's paragraphs on the model and on operating points and ran short ngspice cases on the kit's npn13G2 card. Its findings are numbered from 30. Entries 30, 31 and 33 belong to the model and are built. Entry 32 belongs to CI's budget on two cores, which the operating-point repair takes up. It is not built, and pending row ``open:review:two_core_hour`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Judging only the nodal model would delete the rows of the four pairings at C and the nine at twice C where equations (2) to (7) miss, and the paper's failing cases would survive only as printed figures.
     - high
     - The study judges both models, the nodal model under ``miss:predict:nodal:PAIRING:C`` and the paper's equations under ``miss:predict:paper:PAIRING:C``. The paper's thirteen misses stand in signoff/pending with their figures, and the nodal model misses none.
     - ``make study`` in CI, which fails on an unlisted miss and on a listed row that no longer misses, and the study's tests in ``tests/test_predict.py``.
   * - 31
     - The characterisation gives terminal values with the card's RE already inside gm, r_pi and C_pi, so an emitter resistance added to them counts it twice, and the card's excess phase is zero.
     - high
     - The nodal model reads gm, go, gpi, gmu, gx, cbe, cbex, cbc, cbcx, cbep and cbcp from each VBIC instance's operating point, and re, rbx, rcx, rci, rbp, rs, cbeo and cbco from its card at the junction's temperature, and places each at its internal node. It models no excess phase.
     - ``tests/test_nodal.py``, which holds one instance built this way to ngspice's y-parameters from 1 GHz to 100 GHz within 5% at tt and slow_hot, with fast_cold as a listed miss of the thermal network.
   * - 33
     - A model built from ngspice's own y-parameters at the bench's bias would compare ngspice with itself, and tabulated y-parameters give no poles.
     - medium
     - Only lumped elements make a prediction. The nodal model is assembled as conductance and capacitance matrices, and its poles are the finite generalised eigenvalues of (-G, C). The y-parameters of ``tools/device_y.py`` serve as a diagnostic only.
     - ``tests/test_nodal.py``, with a single pole, a pole pair of known quality factor, a right-half-plane pair, and the nodal model against its own elements as a linear ngspice circuit.
