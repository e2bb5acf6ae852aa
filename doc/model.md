# Small-signal model of the PCF stage

## Design

cedar_peak/model.py codes the ac model of "A wideband amplifier topology based on positive capacitive feedback" (Section 3). Q1 is the transadmittance stage, with the transconductance G_mo of equation (2) and the output admittance Y_o of equation (3). Q2 and Q3 form the transimpedance stage, whose open-loop transimpedance TZ_OL is equation (4), built from the admittance Y_i into the Q2 emitter (5), the common-base gain A_V (6) and the follower gain A_B (7). The loop is closed through C as the paper's feedback analysis does, with C loading both the Q2 emitter and the output in TZ_OL and feeding back sC times the output voltage into the Q2 emitter:

TZ_CL = TZ_OL / (1 - sC TZ_OL), and the differential gain is G_mo TZ_CL.

sympy derives this once per process as a ratio of two polynomials in s, and numpy evaluates them on the grid of the ac bench (10 MHz to 200 GHz, 50 points a decade). The gain at 100 MHz, the -3 dB frequency and the peaking are read from that grid with the definitions of the ac bench. The closed-loop poles are the roots of the denominator, less the factors that the numerator cancels. With C = 0 the same code models cdp_stage.

Every element of the paper's half circuit is all instances of a group together, so g_m1 is four times the gm of one Q1 instance in the committed sizing.

## Device values

`cedar-peak devices` reads gm, r_pi, C_pi, C_mu, C_CS, r_o and r_b of one npn13G2 instance from ngspice at a collector current, V_CE, Nx and corner. A second instance, fed a base current at the collector voltage, is stepped to the collector current, and the measured instance is then driven from fixed sources at the V_BE found. The values come from its y-parameters with the emitter and substrate grounded.

| value | read from |
|---|---|
| gm | Re y21 at 1 GHz |
| r_pi | 1 / Re y11 at 1 GHz |
| C_mu | -Im y12 / omega at 1 GHz |
| C_pi | Im y11 / omega - C_mu at 1 GHz |
| C_CS | the substrate current with the collector driven, at 1 GHz |
| r_o | 1 / Re y22 at 1 GHz |
| r_b | Re of 1 / y11 at 30 GHz, less what r_pi and C_pi leave there |

1 GHz lies above the thermal pole of a self-heated instance (rth times cth is about 5 ns) and far under its transit frequency, so these are the isothermal values that hold over the band. The values are terminal values, so the emitter resistance of the VBIC card is inside gm, r_pi and C_pi.

Each run has its own folder and one ngspice thread, and the runs of a command are spread over the cores.

## From a netlist to the model

`cedar-peak predict` builds the model's parameters for one netlist of pcf_stage at one corner in four steps.

1. An operating point of the ac bench's circuit gives each instance's collector current and V_CE, read by instance name from the netlist, and the capacitance of each cap_cmim C. Rc is the drop from vcc to c2p over the Q2 collector currents and the Q3 base currents, so it includes any wiring resistance on that path.
2. Q1, Q2 and Q3 are characterised at the mean bias of their group. The load resistor is driven alone at its c2 end to give its capacitance there.
3. The wiring capacitors of an extracted netlist are mapped onto the half circuit. A capacitor to any other net counts to ground. A capacitor between two nets of one half lies between those nodes. A capacitor between a net of one half and a net of the other sees the sum of the two half-circuit voltages, so with its mirror image it puts twice its value to ground at each end and its value negatively between them. The two halves are averaged.
4. The paper's elements are assembled as the table gives.

| element | made of |
|---|---|
| R_S | the source resistor of the ac bench |
| r_b1, r_pi1, g_m1, r_o1 | the Q1 instances of one half |
| C_pi1 | the Q1 C_pi, with the input net's wiring to ground |
| C_mu1 | the Q1 C_mu, with the wiring from the input to c1 |
| C_P1 | the Q1 C_CS, the C_mu and C_CS of the offset loop's correction pair where the cell has one, with the wiring of c1 to ground and from c1 to c2 |
| r_pi2, C_pi2, g_m2, r_o2 | the Q2 instances of one half |
| R_C | the load resistor from the operating point |
| C_C | C_mu and C_CS of Q2, C_mu of Q3, the load resistor's own capacitance and the wiring of c2 |
| r_pi3, C_pi3, g_m3 | the Q3 instances of one half, with the wiring from c2 to the output in C_pi3 |
| R_L | r_o of Q3 in parallel with r_pi1 + r_b1 of the load stage |
| C_L | C_pi1 + 2 C_mu1 of the load stage, with the output net's wiring |
| C | the cap_cmim, with the wiring from the output to c1 |

The model leaves out what the paper's half circuit has no place for. These are the base resistances of Q2 and Q3, the follower sink behind its series rppd, the wiring resistance of the signal path, and the excess phase of gm. Wiring from c1 to c2 goes to ground at both ends. Equation (6) has G_o, the Q1 output conductance, beside g_m2 in its numerator, and the code follows the paper. That term is under 0.02% of g_m2 at the sized bias.

## Accuracy

The acceptance study runs the schematic at the nine pairings of cornerHBT and cornerRES, at 27 C with typical MOS and capacitor models, at the sized C (16.6 fF from the operating point), at twice C (each C repeated) and without C (cdp_stage). The -3 dB frequency must agree within 20% of ngspice's, and the peaking within 20% of the larger of ngspice's peaking and 1 dB. The study writes its table to build/predict/study.md and fails when a miss is not listed in signoff/pending, or when a listed miss no longer misses. The table below came from `make study` at commit 7960867, on the stage of four Q1 a side.

| pairing | C | bw ngspice GHz | bw model GHz | bw error % | peaking ngspice dB | peaking model dB | peaking error % | result |
|---|---|---|---|---|---|---|---|---|
| hbt_typ-res_typ | C | 48.95 | 56.91 | 16.3 | 1.47 | 1.57 | 7.2 | within 20% |
| hbt_typ-res_typ | 2C | 40.75 | 54.88 | 34.7 | 11.09 | 12.34 | 11.3 | miss |
| hbt_typ-res_typ | 0 | 36.78 | 38.16 | 3.7 | 0.01 | 0.00 | 0.9 | within 20% |
| hbt_typ-res_bcs | C | 50.19 | 58.39 | 16.3 | 1.20 | 1.29 | 7.0 | within 20% |
| hbt_typ-res_bcs | 2C | 52.37 | 56.77 | 8.4 | 8.62 | 10.31 | 19.6 | within 20% |
| hbt_typ-res_bcs | 0 | 38.26 | 39.75 | 3.9 | 0.01 | 0.00 | 0.8 | within 20% |
| hbt_typ-res_wcs | C | 47.74 | 55.50 | 16.3 | 1.71 | 1.83 | 6.7 | within 20% |
| hbt_typ-res_wcs | 2C | 38.31 | 53.16 | 38.8 | 13.85 | 14.58 | 5.3 | miss |
| hbt_typ-res_wcs | 0 | 35.38 | 36.63 | 3.6 | 0.01 | 0.00 | 0.9 | within 20% |
| hbt_bcs-res_typ | C | 56.86 | 66.55 | 17.0 | 2.23 | 2.45 | 9.9 | within 20% |
| hbt_bcs-res_typ | 2C | 43.74 | 61.79 | 41.3 | 28.44 | 23.89 | 16.0 | miss |
| hbt_bcs-res_typ | 0 | 41.85 | 43.14 | 3.1 | 0.01 | 0.00 | 1.0 | within 20% |
| hbt_bcs-res_bcs | C | 58.45 | 68.41 | 17.0 | 1.87 | 2.09 | 11.7 | within 20% |
| hbt_bcs-res_bcs | 2C | 45.74 | 64.12 | 40.2 | 16.28 | 17.38 | 6.8 | miss |
| hbt_bcs-res_bcs | 0 | 43.62 | 45.04 | 3.3 | 0.01 | 0.00 | 1.0 | within 20% |
| hbt_bcs-res_wcs | C | 55.33 | 64.80 | 17.1 | 2.55 | 2.78 | 8.9 | within 20% |
| hbt_bcs-res_wcs | 2C | 42.64 | 59.62 | 39.8 | 24.13 | 50.71 | 110.2 | miss |
| hbt_bcs-res_wcs | 0 | 40.18 | 41.33 | 2.9 | 0.01 | 0.00 | 1.0 | within 20% |
| hbt_wcs-res_typ | C | 42.45 | 49.15 | 15.8 | 0.94 | 0.98 | 3.9 | within 20% |
| hbt_wcs-res_typ | 2C | 40.57 | 48.86 | 20.4 | 6.84 | 8.18 | 19.6 | miss |
| hbt_wcs-res_typ | 0 | 32.57 | 34.03 | 4.5 | 0.01 | 0.00 | 0.7 | within 20% |
| hbt_wcs-res_bcs | C | 43.44 | 50.35 | 15.9 | 0.74 | 0.76 | 1.8 | within 20% |
| hbt_wcs-res_bcs | 2C | 41.79 | 50.36 | 20.5 | 5.57 | 6.92 | 24.2 | miss |
| hbt_wcs-res_bcs | 0 | 33.82 | 35.38 | 4.6 | 0.01 | 0.00 | 0.7 | within 20% |
| hbt_wcs-res_wcs | C | 41.48 | 48.00 | 15.7 | 1.13 | 1.18 | 4.3 | within 20% |
| hbt_wcs-res_wcs | 2C | 37.76 | 47.44 | 25.6 | 8.23 | 9.53 | 15.8 | miss |
| hbt_wcs-res_wcs | 0 | 31.38 | 32.73 | 4.3 | 0.01 | 0.00 | 0.7 | within 20% |

The model predicts too high a bandwidth everywhere, by 3% to 5% without C, 16% to 17% at the sized C and 8% to 41% at twice C. Eight of the nine pairings at twice C miss the bandwidth limit, and two of them miss the peaking limit too. At twice C the schematic peaks 5.6 dB to 28 dB, close to oscillation, and at hbt_bcs-res_wcs the model puts a pole pair almost on the imaginary axis. Each miss has a row in signoff/pending.

`python3 tools/half_circuit.py build/half_circuit` at commit dcf2f78, on the earlier stage of eight Q1 a side, splits the error at tt. It runs the model's own elements as a linear ngspice circuit, once with C as the paper's one-way feedback network and once as a plain capacitor, then once more with C_mu1 between the Q1 base and collector in place of the Miller split.

| pcf_stage schematic at tt | gain dB | bandwidth GHz | peaking dB |
|---|---|---|---|
| equations (2) to (7) in numpy | 17.26 | 43.03 | 0.40 |
| the same elements in ngspice, C one way | 17.26 | 43.03 | 0.40 |
| the same elements in ngspice | 17.26 | 42.35 | 0.28 |
| C_mu1 between Q1 base and collector | 17.26 | 39.92 | 0.06 |
| the transistors in ngspice | 17.26 | 36.67 | 0.40 |

The derivation therefore matches its own circuit exactly. The feedback analysis, which drops the current that C carries forward from c1 to the output, costs 2%. The Miller split of C_mu1 costs another 6%, and the rest, about 9%, lies in the transistors themselves, beyond the hybrid-pi values of 1 GHz and the elements that the half circuit leaves out.

With the offset loop, the model adds the C_mu and C_CS of the correction pair to C_P1. `make study` on the tree of commit 07f84b6 met every pairing at C and without C, with at most 14.6% of bandwidth error and 6.3% of peaking error, and missed six pairings at twice C, which stand in signoff/pending with their figures. Before the loop had the capacitor between the correction pair's bases, the pair's base coupling damped the peaking of C and the model missed every pairing at C by 83% to 136% of peaking ("pcf_stage and cdp_stage", Offset loop). With C of 16 fF and the 1 mA cascodes of Nx=2, `make study` on the tree of commit 4f5f4c8 meets every pairing at C and without C, with at most 15.1% of bandwidth error and 19.8% of peaking error, the latter at hbt_typ-res_bcs and hbt_bcs-res_bcs against the 20% limit. It misses all nine pairings at twice C, three of them, hbt_typ-res_bcs, hbt_wcs-res_typ and hbt_wcs-res_wcs, newly and on peaking alone, and signoff/pending holds each with its figures. With C of 17 fF, which the sizing chose on the wiring of the smaller layout ("pcf_stage and cdp_stage", Area), `make study` on the working tree that became commit 86e951d meets every pairing without C, and at C misses four pairings by peaking alone, hbt_typ-res_bcs, hbt_bcs-res_bcs, hbt_wcs-res_typ and hbt_wcs-res_wcs, with 20.2% to 22.1% of peaking error and at most 15.4% of bandwidth error. It misses all nine pairings at twice C. signoff/pending holds the thirteen misses with their figures.

## Model bench

The `model` bench of signoff/pcf_stage.toml runs `python3 -m cedar_peak predict --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" --folder "$SIGNOFF_DIR"` on the extracted netlist at each sign-off corner. It prints bw_error_pct and peaking_error_pct for the model_bandwidth and model_peaking rows, and the two responses beside them. The table below came from `make all` and `signoff run signoff/pcf_stage.toml` at commit 7960867, on the stage of four Q1 a side, with both model rows met at every corner.

| corner | bw ngspice GHz | bw model GHz | bw error % | peaking ngspice dB | peaking model dB | peaking error % | closed-loop poles |
|---|---|---|---|---|---|---|---|
| tt | 31.68 | 34.59 | 9.2 | 0.221 | 0.187 | 3.4 | 33.1 GHz Q=0.92, 53.6 GHz, 107.7 GHz |
| slow_hot | 23.90 | 26.30 | 10.0 | 0.159 | 0.183 | 2.4 | 25.2 GHz Q=0.91, 43.8 GHz, 74.3 GHz |
| fast_cold | 39.87 | 43.34 | 8.7 | 0.187 | 0.096 | 9.1 | 42.7 GHz Q=0.91, 62.2 GHz, 150.7 GHz |
| gain_low | 24.46 | 26.79 | 9.5 | 0.006 | 0.000 | 0.6 | 28.3 GHz Q=0.83, 43.4 GHz, 75.1 GHz |
| peak_high | 38.50 | 42.61 | 10.7 | 0.767 | 0.618 | 14.9 | 37.9 GHz Q=1.03, 62.4 GHz, 148.5 GHz |

On the extracted netlist the wiring capacitance, which the model takes exactly, sets more of the response, so the error is about half of that on the schematic. The bench's ngspice bandwidth equals that of the ac bench at every corner to four figures.

## Second opinions

The tests compare each kind of figure that signoff does not simulate again with a hand calculation or a second simulation.

| figure | compared with | test |
|---|---|---|
| gm of one instance at 0.1 mA | I_C/(n V_T) with the emitter resistance of the VBIC card, within 10% | tests/test_devices.py |
| C_pi of one instance at 0.1 mA | gm tau_f plus the forward-biased base-emitter junction and its overlap, within 15% | tests/test_devices.py |
| -3 dB frequency of the model | a single pole R_C C_C, and the input pole of equation (2), within 1% | tests/test_model.py |
| sense of the feedback through C | the pole at R_C (C_C - C) with ideal Q2 and Q3, within 1% | tests/test_model.py |
| gain, bandwidth and peaking of the model | the same elements as a linear ngspice circuit, within 0.5% and 0.02 dB | tests/test_model.py |
| the figures of a response | a single pole and a second-order pair of quality factor 1 | tests/test_model.py |

## Speed

`python3 tools/model_speed.py build/speed` at commit dcf2f78 measured one model evaluation (the response and the poles) at 0.565 ms, as the mean of 1,000, and one ngspice .ac of the schematic in its bench at 0.492 s, as the mean of 3. One ngspice run takes as long as about 870 model evaluations. The sympy derivation takes 2.4 s once in each process.
