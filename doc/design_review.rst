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
     - The frontier study maps offset sigma against bandwidth and gain over the counts of Q1, Q2 and Q3 and the tail, on klayout-pex extractions of each point. No point meets both rows, so the sizing takes the least offset among the points that meet bandwidth (four Q1, four Q2 and four Q3 a side), and the stage needs the offset-cancellation loop, which is not built yet.
     - "Offset and bandwidth frontier of pcf_stage", and the offset row of the sign-off run at every corner with 40 samples, which stands in pending row ``pcf_stage:spec:offset``.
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

The third review read the wiring and offset-loop changes of the plan. Entry 12 belongs to the offset loop and is not built yet.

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

Differences from the plan
-------------------------

The plan has scipy.optimize search the model and ngspice confirm the chosen point. ``cedar-peak size`` searches ngspice directly, with scipy's brentq for Rc and a bisection over whole femtofarads for C, because the peaking that decides C moves by about 0.15 dB a femtofarad near the target, while the model's bandwidth and peaking at twice C miss ngspice's by more than 20% at several pairings ("Small-signal model of the PCF stage"). Each search takes under ten runs of a few seconds.

The plan's no-cascode fault in the views patches the netlist and layout generators. The layout generator routes its rows around the Q2 of the schematic, and with Q2 gone from the netlist it stopped on crossing verticals or on the Metal4 spacing of outn and c2p, which is a crash and no catch. The patch therefore leaves Q2 out of the layout alone, keeping the metal of its pins, and the committed schematic keeps Q2. The layout then differs from the schematic, so the sign-off keeps the labels c1 and c2 of the joined net readable for the dc bench.

The sizing's checks of the plan cover equation (1), the V_CE window and the MOS stress. Entry 17 of the design review, from its reading of the error amplifier in the offset loop, also asks the sizing to check the thermal-node rise of each junction at the hot corners and to report it, which is not built yet and stands in pending row ``unbuilt:check:thermal_rise``.

The plan biases each cascode base from vcc through a divider. In a first schematic run with a plain rppd divider of 60 uA, the base current of the 8 mA of cascodes pulled the bases down to 1.05 V at slow_hot, the source drains fell to 0.25 V, and a sink cascode reached 1.49 V at 3.465 V. The divider's lower leg is therefore an rppd in series with a diode-connected npn13G2, carrying 200 uA, so that the drains sit near the drop across that rppd at every temperature. The bias networks then draw about 0.28 mA instead of the plan's 0.15 mA, within the 10 mA supply row.
