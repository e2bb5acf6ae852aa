# Small-signal models of the PCF stage

## Design

The tool carries two models of the same differential half circuit of pcf_stage. The first codes equations (2) to (7) of "A wideband amplifier topology based on positive capacitive feedback" (Section 3) as the paper writes them. The second is the project's nodal model, which places each npn13G2 at the internal nodes of its VBIC card and the circuit's other elements where they sit, and solves the circuit as conductance and capacitance matrices. The nodal model is the prediction of record: the model bench's rows judge it, and the study judges both. Every report prints the paper's figures beside the nodal model's.

Both models predict the gain at 100 MHz, the -3 dB frequency and the peaking on the grid of the ac bench (10 MHz to 200 GHz, 50 points a decade), with the definitions of the ac bench, and both give the closed-loop poles. With C = 0 the same code models cdp_stage.

## Equations (2) to (7)

cedar_peak/model.py holds the paper's model. Q1 is the transadmittance stage, with the transconductance G_mo of equation (2) and the output admittance Y_o of equation (3). Q2 and Q3 form the transimpedance stage, whose open-loop transimpedance TZ_OL is equation (4), built from the admittance Y_i into the Q2 emitter (5), the common-base gain A_V (6) and the follower gain A_B (7). The loop is closed through C as the paper's feedback analysis does, with C loading both the Q2 emitter and the output in TZ_OL and feeding back sC times the output voltage into the Q2 emitter:

TZ_CL = TZ_OL / (1 - sC TZ_OL), and the differential gain is G_mo TZ_CL.

sympy derives this once per process as a ratio of two polynomials in s, and numpy evaluates them on the grid. The closed-loop poles are the roots of the denominator, less the factors that the numerator cancels. Every element of the half circuit is all instances of a group together, so g_m1 is four times the gm of one Q1 instance in the committed sizing.

`cedar-peak devices` reads the paper's gm, r_pi, C_pi, C_mu, C_CS, r_o and r_b of one npn13G2 instance from ngspice at a collector current, V_CE, Nx and corner. The instance is brought to the collector current by Newton steps of its fixed base voltage, and the values come from its y-parameters with the emitter and substrate grounded.

| value | read from |
|---|---|
| gm | Re y21 at 1 GHz |
| r_pi | 1 / Re y11 at 1 GHz |
| C_mu | -Im y12 / omega at 1 GHz |
| C_pi | Im y11 / omega - C_mu at 1 GHz |
| C_CS | the substrate current with the collector driven, at 1 GHz |
| r_o | 1 / Re y22 at 1 GHz |
| r_b | Re of 1 / y11 at 30 GHz, less what r_pi and C_pi leave there |

1 GHz lies above the thermal pole of a self-heated instance (rth times cth is about 5 ns) and far under its transit frequency, so these are the isothermal values that hold over the band. They are terminal values, so the card's emitter resistance is already inside gm, r_pi and C_pi.

The paper's elements are assembled from the operating point of the ac bench's circuit, with each group characterised at its mean bias.

| element | made of |
|---|---|
| R_S | the source resistor of the ac bench |
| r_b1, r_pi1, g_m1, r_o1 | the Q1 instances of one half |
| C_pi1 | the Q1 C_pi, with the input net's wiring to ground |
| C_mu1 | the Q1 C_mu, with the wiring from the input to c1 |
| C_P1 | the Q1 C_CS, the C_mu and C_CS of the offset loop's correction pair, with the wiring of c1 to ground and from c1 to c2 |
| r_pi2, C_pi2, g_m2, r_o2 | the Q2 instances of one half |
| R_C | the drop from vcc to c2p over the Q2 collector currents and the Q3 base currents |
| C_C | C_mu and C_CS of Q2, C_mu of Q3, the load resistor's own capacitance and the wiring of c2 |
| r_pi3, C_pi3, g_m3 | the Q3 instances of one half, with the wiring from c2 to the output in C_pi3 |
| R_L | r_o of Q3 in parallel with r_pi1 + r_b1 of the load stage |
| C_L | C_pi1 + 2 C_mu1 of the load stage, with the output net's wiring |
| C | the cap_cmim, with the wiring from the output to c1 |

The wiring capacitors of an extracted netlist are lumped onto the four nets of the half circuit, the two halves averaged. A capacitor to any other net counts to ground. A capacitor between two nets of one half lies between them. A capacitor between a net of one half and a net of the other sees the sum of the two half-circuit voltages, so with its mirror image it puts twice its value to ground at each end and its value negatively between them. The paper's half circuit has no place for the base resistances of Q2 and Q3, the follower sink, the loop's sense string, the load stage's own response or the wire resistance, and equations (2) to (7) leave them out.

## The nodal model

cedar_peak/nodal.py holds the nodal model. Each npn13G2 group of one half is its mean instance, read from the operating point of every instance of the group in both halves and repeated as often as the half holds it.

| element | between | value |
|---|---|---|
| rcx, rci | collector, cx, ci | the card's, at the junction temperature |
| rbx, rbi | base, bx, bi | the card's rbx, and 1/gx from the operating point |
| re | emitter, ei | the card's, at the junction temperature |
| gpi, cbe | bi, ei | the operating point |
| gmu, cbc | bi, ci | the operating point |
| cbex | bx, ei | the operating point |
| cbcx | bi, cx | the operating point |
| cbep | bx, bp | the operating point |
| rbp | bp, cx | the card's, at the junction temperature |
| cbcp | si, bp | the operating point |
| rs | s, si | the card's, at the junction temperature |
| gm, go | current from ci to ei | gm V(bi, ei) + go V(bi, ci), from the operating point |
| cbeo, cbco | base, emitter and base, collector | the card's overlaps |
| rsub, csub | s, ground | the kit's subcircuit around the VBIC instance |

The card's resistances are scaled as ngspice scales them, by the junction's temperature over the card's tnom to the power of the card's exponent (xre, xrbx, xrcx, xrci, xrbp, xrs). The junction temperature is the instance's own, from its operating point, plus the rise on its thermal node. The emitter resistance is counted once, since gm and gpi are the intrinsic ones, and the card's excess-phase delay is zero, so none is modelled. The thermal network is left out.

The half circuit of the stage under test holds Q1 from the input to c1, Q2 from c1 to c2 with its base at ac ground, Q3 from c2 to the output, the correction pair's collector on c1, Rc from c2 to vcc, C from the output to c1, the follower sink's rppd from the output to the sink node with its npn13G2 cascode there, and the first segment of the loop's sense string on the output. The load stage is a second half circuit of the same elements, from the output of the stage under test to a load output with the bench's 20 fF. The tail, vcas, the cascode bases, the correction pair's base and emitter nodes and both supplies are ac grounds of the differential half circuit.

| element | value |
|---|---|
| R_S | the source resistor of the ac bench |
| Rc | the drop from vcc to the c2 end of the rppd over the Q2 collector currents and the Q3 base currents, so the vcc wiring is inside it |
| each rppd | its resistance and its own capacitance at each end, from ngspice at 1 GHz with the string alone and its substrate grounded |
| C | the cap_cmim's capacitance from the operating point |
| wiring | the first half's extracted capacitors and wire resistors on the pieces of in, c1, c2, out and the sink node |

An extracted net is a main node, where the npn13G2 terminals sit, and pieces joined to it by wire resistors. The nodal model keeps each piece of the first half as a node, so that C, the rppd heads and the wiring capacitance sit behind their wires. A capacitor to a net outside the half circuit goes to ground. A capacitor to a net of the other half puts twice its value to ground at its own piece and half its value negatively between that piece and the main node of the other net, which with its mirror image in the other half gives the averaged rule above. The second half's own wiring is not read.

numpy assembles the conductance matrix G and the capacitance matrix C over every node. The response is solved at each frequency of the grid with the source node held by its source. The poles are the finite generalised eigenvalues of (-G, C), and the zeros those of the system bordered by the drive and the output. A pole with a zero within 1% of it is a doublet, and the report leaves it out. The report prints every other pole under 200 GHz, and every pole in the right half plane as unstable, never with a quality factor.

## Accuracy

The acceptance study runs the schematic at the nine pairings of cornerHBT and cornerRES, at 27 C with typical MOS and capacitor models, at the sized C (17.57 fF from the operating point), at twice C (each C repeated) and without C (cdp_stage). The -3 dB frequency must agree within 20% of ngspice's, and the peaking within 20% of the larger of ngspice's peaking and 1 dB. The study judges both models. A miss of the nodal model is listed in signoff/pending as miss:predict:nodal:PAIRING:C and one of the paper's equations as miss:predict:paper:PAIRING:C, and the study fails when a miss is not listed or a listed miss no longer misses. The table below came from `make study` at commit dfb4864.

| pairing | C | bw ngspice GHz | bw nodal GHz | error % | bw paper GHz | error % | peaking ngspice dB | peaking nodal dB | error % | peaking paper dB | error % | nodal | paper |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ-res_typ | C | 49.36 | 49.30 | 0.1 | 56.78 | 15.0 | 1.57 | 1.47 | 5.9 | 1.87 | 19.4 | within 20% | within 20% |
| hbt_typ-res_typ | 2C | 52.51 | 52.50 | 0.0 | 54.20 | 3.2 | 12.12 | 11.84 | 2.3 | 14.74 | 21.6 | within 20% | miss |
| hbt_typ-res_typ | 0 | 36.11 | 35.76 | 1.0 | 37.84 | 4.8 | 0.01 | 0.00 | 0.9 | 0.00 | 0.9 | within 20% | within 20% |
| hbt_typ-res_bcs | C | 50.55 | 50.48 | 0.1 | 58.29 | 15.3 | 1.28 | 1.19 | 7.6 | 1.56 | 21.8 | within 20% | miss |
| hbt_typ-res_bcs | 2C | 53.37 | 53.34 | 0.1 | 56.11 | 5.1 | 9.15 | 8.91 | 2.6 | 11.97 | 30.9 | within 20% | miss |
| hbt_typ-res_bcs | 0 | 37.53 | 37.13 | 1.1 | 39.43 | 5.1 | 0.01 | 0.00 | 0.8 | 0.00 | 0.8 | within 20% | within 20% |
| hbt_typ-res_wcs | C | 48.20 | 48.14 | 0.1 | 55.35 | 14.8 | 1.83 | 1.75 | 4.7 | 2.16 | 17.8 | within 20% | within 20% |
| hbt_typ-res_wcs | 2C | 37.27 | 37.34 | 0.2 | 52.40 | 40.6 | 16.08 | 15.54 | 3.4 | 18.09 | 12.5 | within 20% | miss |
| hbt_typ-res_wcs | 0 | 34.77 | 34.45 | 0.9 | 36.33 | 4.5 | 0.01 | 0.00 | 0.9 | 0.00 | 0.9 | within 20% | within 20% |
| hbt_bcs-res_typ | C | 57.69 | 57.61 | 0.1 | 66.39 | 15.1 | 2.42 | 2.33 | 3.8 | 2.87 | 18.5 | within 20% | within 20% |
| hbt_bcs-res_typ | 2C | 42.71 | 42.72 | 0.0 | 60.90 | 42.6 | 23.56 | 25.74 | 9.2 | 25.41 | 7.9 | within 20% | miss |
| hbt_bcs-res_typ | 0 | 41.22 | 40.83 | 0.9 | 42.81 | 3.9 | 0.01 | 0.00 | 1.2 | 0.00 | 1.2 | within 20% | within 20% |
| hbt_bcs-res_bcs | C | 59.24 | 59.15 | 0.1 | 68.28 | 15.3 | 2.03 | 1.93 | 4.8 | 2.48 | 22.1 | within 20% | miss |
| hbt_bcs-res_bcs | 2C | 44.45 | 44.53 | 0.2 | 63.28 | 42.4 | 17.80 | 17.43 | 2.1 | 21.22 | 19.2 | within 20% | miss |
| hbt_bcs-res_bcs | 0 | 42.91 | 42.49 | 1.0 | 44.71 | 4.2 | 0.01 | 0.00 | 1.1 | 0.00 | 1.1 | within 20% | within 20% |
| hbt_bcs-res_wcs | C | 56.24 | 56.17 | 0.1 | 64.62 | 14.9 | 2.78 | 2.70 | 3.0 | 3.25 | 16.8 | within 20% | within 20% |
| hbt_bcs-res_wcs | 2C | 59.41 | 59.39 | 0.0 | 58.70 | 1.2 | 17.98 | 18.70 | 4.0 | 22.13 | 23.1 | within 20% | miss |
| hbt_bcs-res_wcs | 0 | 39.61 | 39.26 | 0.9 | 41.01 | 3.5 | 0.01 | 0.00 | 1.2 | 0.00 | 1.2 | within 20% | within 20% |
| hbt_wcs-res_typ | C | 42.62 | 42.56 | 0.1 | 49.05 | 15.1 | 0.98 | 0.89 | 9.5 | 1.20 | 21.6 | within 20% | miss |
| hbt_wcs-res_typ | 2C | 44.64 | 44.57 | 0.1 | 48.29 | 8.2 | 7.24 | 7.06 | 2.5 | 9.31 | 28.7 | within 20% | miss |
| hbt_wcs-res_typ | 0 | 31.90 | 31.57 | 1.0 | 33.74 | 5.8 | 0.01 | 0.00 | 0.6 | 0.00 | 0.6 | within 20% | within 20% |
| hbt_wcs-res_bcs | C | 43.55 | 43.47 | 0.2 | 50.27 | 15.4 | 0.78 | 0.68 | 9.7 | 0.95 | 17.9 | within 20% | within 20% |
| hbt_wcs-res_bcs | 2C | 44.92 | 44.80 | 0.3 | 49.82 | 10.9 | 5.84 | 5.65 | 3.2 | 7.89 | 35.1 | within 20% | miss |
| hbt_wcs-res_bcs | 0 | 33.10 | 32.72 | 1.1 | 35.08 | 6.0 | 0.01 | 0.00 | 0.6 | 0.00 | 0.6 | within 20% | within 20% |
| hbt_wcs-res_wcs | C | 41.70 | 41.65 | 0.1 | 47.89 | 14.9 | 1.19 | 1.10 | 7.6 | 1.42 | 20.2 | within 20% | miss |
| hbt_wcs-res_wcs | 2C | 44.22 | 44.19 | 0.1 | 46.85 | 6.0 | 8.71 | 8.49 | 2.6 | 10.91 | 25.3 | within 20% | miss |
| hbt_wcs-res_wcs | 0 | 30.75 | 30.46 | 1.0 | 32.45 | 5.5 | 0.01 | 0.00 | 0.6 | 0.00 | 0.6 | within 20% | within 20% |

The nodal model meets every pairing at C, at twice C and without C, with at most 1.1% of bandwidth error and 9.7% of peaking error, inside the 10% aimed at on both figures. It predicts the peaking 0.08 dB to 0.10 dB low at every pairing at C. At twice C it puts a pole pair in the right half plane at hbt_bcs-res_typ and hbt_bcs-res_wcs, where ngspice's .ac peaks 23.6 dB and 18.0 dB, and the report prints those pairs as unstable.

Equations (2) to (7) alone miss four pairings at C by peaking, hbt_typ-res_bcs, hbt_bcs-res_bcs, hbt_wcs-res_typ and hbt_wcs-res_wcs, with 20.2% to 22.1% of peaking error, and all nine pairings at twice C. They predict the bandwidth 14.8% to 15.4% high at every pairing at C. signoff/pending holds those thirteen misses with their figures.

## Error split

`python3 tools/half_circuit.py build/half_circuit` at commit dfb4864 builds the prediction up one element at a time from equations (2) to (7) to the transistors, and records each step's effect at all nine pairings at C. The first three steps run the paper's own elements as a linear ngspice circuit, with C as the one-way feedback network of the paper's analysis, then as a plain capacitor, then with C_mu1 between the Q1 base and collector in place of the Miller split. The nodal steps start from every npn13G2 at its internal nodes with the load stage lumped as the paper takes it, (r_pi1 + r_b1) and (C_pi1 + 2 C_mu1) to ground, and add the load stage as a second half circuit, the follower sink, and the sense string. The errors are taken against the transistors in ngspice.

| pcf_stage schematic at hbt_typ-res_typ | gain dB | bandwidth GHz | peaking dB | bandwidth error % | peaking error % |
|---|---|---|---|---|---|
| equations (2) to (7) in numpy | 15.72 | 56.78 | 1.87 | 15.0 | 19.4 |
| the same elements in ngspice, C one way | 15.71 | 56.80 | 1.87 | 15.1 | 19.3 |
| the same elements in ngspice | 15.71 | 55.76 | 1.58 | 13.0 | 0.7 |
| C_mu1 between Q1 base and collector | 15.71 | 54.76 | 1.37 | 10.9 | 12.3 |
| every npn13G2 at its internal nodes, the load stage lumped | 15.72 | 56.96 | 2.55 | 15.4 | 62.7 |
| with the load stage as a second half circuit | 15.72 | 51.63 | 2.14 | 4.6 | 36.3 |
| with the follower sink's rppd and cascode | 15.72 | 49.66 | 1.48 | 0.6 | 5.5 |
| with the loop's sense string, the nodal model | 15.72 | 49.30 | 1.47 | 0.1 | 5.9 |
| the transistors in ngspice | 15.70 | 49.36 | 1.57 | 0.0 | 0.0 |

The pairing where equations (2) to (7) miss most is hbt_bcs-res_bcs.

| pcf_stage schematic at hbt_bcs-res_bcs | gain dB | bandwidth GHz | peaking dB | bandwidth error % | peaking error % |
|---|---|---|---|---|---|
| equations (2) to (7) in numpy | 15.74 | 68.28 | 2.48 | 15.3 | 22.1 |
| the same elements in ngspice, C one way | 15.73 | 68.30 | 2.47 | 15.3 | 21.9 |
| the same elements in ngspice | 15.73 | 67.13 | 2.09 | 13.3 | 3.0 |
| C_mu1 between Q1 base and collector | 15.73 | 65.99 | 1.81 | 11.4 | 11.0 |
| every npn13G2 at its internal nodes, the load stage lumped | 15.73 | 68.07 | 3.12 | 14.9 | 53.9 |
| with the load stage as a second half circuit | 15.73 | 61.79 | 2.71 | 4.3 | 33.7 |
| with the follower sink's rppd and cascode | 15.73 | 59.59 | 1.95 | 0.6 | 4.0 |
| with the loop's sense string, the nodal model | 15.73 | 59.15 | 1.93 | 0.1 | 4.8 |
| the transistors in ngspice | 15.71 | 59.24 | 2.03 | 0.0 | 0.0 |

Each cell below is the bandwidth error and the peaking error in percent, at C.

| step | hbt_typ-res_typ | hbt_typ-res_bcs | hbt_typ-res_wcs | hbt_bcs-res_typ | hbt_bcs-res_bcs | hbt_bcs-res_wcs | hbt_wcs-res_typ | hbt_wcs-res_bcs | hbt_wcs-res_wcs |
|---|---|---|---|---|---|---|---|---|---|
| equations (2) to (7) in numpy | 15.0 / 19.4 | 15.3 / 21.8 | 14.8 / 17.8 | 15.1 / 18.5 | 15.3 / 22.1 | 14.9 / 16.8 | 15.1 / 21.6 | 15.4 / 17.9 | 14.9 / 20.2 |
| the same elements in ngspice, C one way | 15.1 / 19.3 | 15.3 / 21.6 | 14.9 / 17.6 | 15.1 / 18.5 | 15.3 / 21.9 | 14.9 / 16.6 | 15.1 / 21.4 | 15.4 / 17.8 | 14.9 / 20.0 |
| the same elements in ngspice | 13.0 / 0.7 | 13.0 / 0.8 | 12.9 / 1.1 | 13.3 / 3.2 | 13.3 / 3.0 | 13.3 / 2.6 | 12.8 / 1.7 | 12.8 / 4.3 | 12.7 / 0.1 |
| C_mu1 between Q1 base and collector | 10.9 / 12.3 | 11.0 / 14.4 | 10.9 / 10.8 | 11.4 / 10.3 | 11.4 / 11.0 | 11.3 / 10.3 | 10.7 / 13.6 | 10.9 / 14.1 | 10.6 / 11.5 |
| every npn13G2 at its internal nodes, the load stage lumped | 15.4 / 62.7 | 15.8 / 73.6 | 15.1 / 55.7 | 14.6 / 46.3 | 14.9 / 53.9 | 14.4 / 41.1 | 16.3 / 86.3 | 16.8 / 80.8 | 15.9 / 75.3 |
| with the load stage as a second half circuit | 4.6 / 36.3 | 5.0 / 39.7 | 4.2 / 33.9 | 3.9 / 30.8 | 4.3 / 33.7 | 3.5 / 29.7 | 5.3 / 44.5 | 5.8 / 39.0 | 4.9 / 41.0 |
| with the follower sink's rppd and cascode | 0.6 / 5.5 | 0.6 / 7.2 | 0.6 / 4.2 | 0.6 / 3.3 | 0.6 / 4.0 | 0.6 / 2.1 | 0.6 / 9.0 | 0.5 / 9.4 | 0.6 / 7.3 |
| with the loop's sense string, the nodal model | 0.1 / 5.9 | 0.1 / 7.6 | 0.1 / 4.7 | 0.1 / 3.8 | 0.1 / 4.8 | 0.1 / 3.0 | 0.1 / 9.5 | 0.2 / 9.7 | 0.1 / 7.6 |

The paper's one-way feedback through C changes nothing at C. The plain capacitor takes about 2% off the bandwidth error and most of the peaking error, and placing C_mu1 takes another 2% off the bandwidth error while raising the peaking error again to 10% to 14%. The transistors' internal nodes alone raise the peaking error to 41% to 86%, because the lumped load hides the load stage's own response. The load stage as a second half circuit brings the bandwidth within 6%, and the follower sink, whose rppd of 424 ohm at tt leads to its cascode's collector, brings it within 0.6% and the peaking within 9.4%. Each nodal step is one attempt. The load stage and the sink closed part of both errors at all nine pairings, and the sense string's first segment took the bandwidth error from 0.6% to 0.2% or less while adding 0.3% to 0.9% of peaking error.

## Device check

`python3 tools/device_y.py build/device_y` at commit dfb4864 builds one npn13G2 as the nodal model places it, from the instance's own operating point and card, and compares its two-port y-parameters, emitter and substrate grounded, with ngspice's from 1 GHz to 100 GHz. The table gives each parameter's largest error over the band.

| corner | I_C mA | V_CE V | Nx | y11 % | y12 % | y21 % | y22 % |
|---|---|---|---|---|---|---|---|
| tt | 0.56 | 0.6 | 1 | 0.06 | 0.04 | 0.09 | 3.37 |
| tt | 0.56 | 1.05 | 1 | 0.12 | 0.04 | 0.16 | 3.67 |
| slow_hot | 0.5 | 0.55 | 1 | 0.07 | 0.05 | 0.08 | 1.86 |
| slow_hot | 1 | 1.2 | 2 | 0.33 | 0.08 | 0.28 | 4.58 |
| fast_cold | 0.6 | 0.6 | 1 | 0.07 | 0.03 | 0.12 | 5.37 |

The largest error of y22 lies at 1 GHz, where the thermal network that the nodal model leaves out still moves the small output conductance. At fast_cold it passes the 5% of the device test, which holds that case as a listed miss.

## Model bench

The `model` bench of signoff/pcf_stage.toml runs `python3 -m cedar_peak predict --netlist "$SIGNOFF_NETLIST" --header "$SIGNOFF_HEADER" --folder "$SIGNOFF_DIR"` on the extracted netlist at each sign-off corner. It prints the nodal model's bw_error_pct and peaking_error_pct for the model_bandwidth and model_peaking rows, and beside them both models' figures, the paper's errors as bw_paper_error_pct and peaking_paper_error_pct, and ngspice's response. A figure that a response without a -3 dB frequency cannot give is not printed, and the line says so.

The table below came from the model bench of the sign-off in `.ci/run` on a clean clone of commit 3bea07e. Both rows take at most 20%, and the nodal model meets them at every corner.

| corner | bw ngspice GHz | bw nodal GHz | error % | bw paper GHz | error % | peaking ngspice dB | peaking nodal dB | error % | peaking paper dB | error % | poles of the nodal model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.64 | 29.08 | 1.5 | 31.13 | 8.7 | 0.13 | 0.00 | 12.6 | 0.18 | 5.0 | 27.1 GHz Q=0.95, 33.1 GHz Q=0.85, 63.3 GHz, 139.1 GHz |
| slow_hot | 22.21 | 22.48 | 1.2 | 24.12 | 8.6 | 0.05 | 0.00 | 4.9 | 0.18 | 12.6 | 21.3 GHz Q=0.93, 26.4 GHz Q=0.85, 51.8 GHz, 105.8 GHz, 153.5 GHz Q=0.51, 185.6 GHz |
| fast_cold | 35.60 | 36.28 | 1.9 | 38.81 | 9.0 | 0.11 | 0.00 | 11.4 | 0.10 | 1.4 | 6.3 GHz Q=0.50, 34.0 GHz Q=0.95, 40.8 GHz Q=0.84, 74.7 GHz, 176.6 GHz |
| gain_low | 22.67 | 22.94 | 1.2 | 24.65 | 8.7 | 0.00 | 0.00 | 0.0 | 0.00 | 0.1 | 24.2 GHz Q=0.84, 30.1 GHz Q=0.78, 51.2 GHz, 107.7 GHz, 153.6 GHz Q=0.51, 182.6 GHz |
| peak_high | 34.51 | 35.10 | 1.7 | 38.11 | 10.4 | 0.72 | 0.58 | 13.4 | 0.58 | 13.6 | 5.2 GHz Q=0.50, 29.9 GHz Q=1.08, 35.8 GHz Q=0.93, 75.0 GHz, 175.9 GHz |

The nodal model gives the bandwidth 1.2% to 1.9% high on the extracted netlist, against 8.6% to 10.4% for equations (2) to (7). It gives the peaking low, by up to 0.13 dB at peak_high, so a response that ngspice peaks by a tenth of a dB comes out flat. At fast_cold and peak_high the list begins with a double real pole, at 6.3 GHz and 5.2 GHz, printed as a pair of quality factor 0.50. A zero sits within 1% of one of the two poles and the other zero 3% to 4% away, so the rule of 1% keeps the second pole.

Three attempts on the extracted netlist led to the nodal model's wiring, each run with `signoff sim signoff/pcf_stage.toml model` on the working tree before commit dfb4864. With the wiring lumped onto in, c1, c2 and out as the paper takes it, the nodal model gave the bandwidth 5.3% to 7.5% high and missed the peaking row at slow_hot, with 0.265 dB against 0.049 dB, 21.6% of 1 dB. The follower sink's node carries wiring that the half circuit had put nowhere, and with that node's wiring placed the errors were 3.1% to 6.9% and at most 18.5%, at peak_high. The extraction puts wire resistors between the npn13G2 terminals and the pieces where C, the rppd heads and much of the wiring capacitance sit, 12.3 ohm on c1p between the Q1 collectors and C's bottom plate among them. The third attempt places the first half's wiring on the pieces of its nets with their wire resistors, which gave the figures of the table.

Before commit dfb4864 the load resistor's capacitance that the paper's C_C takes was read with the drive on the main node of c2p, while the extracted rppd sits on a piece of that net, so on an extracted netlist the paper's model took 0 fF there. The strings are now driven on their own pieces joined into one node, so the paper's C_C takes the capacitance that the extracted rppd, which carries postsim=1, keeps of its own.

## Second opinions

The tests compare each kind of figure that signoff does not simulate again with a hand calculation or a second simulation.

| figure | compared with | test |
|---|---|---|
| gm of one instance at 0.1 mA | I_C/(n V_T) with the emitter resistance of the VBIC card, within 10% | tests/test_devices.py |
| C_pi of one instance at 0.1 mA | gm tau_f plus the forward-biased base-emitter junction and its overlap, within 15% | tests/test_devices.py |
| -3 dB frequency of the paper's model | a single pole R_C C_C, and the input pole of equation (2), within 1% | tests/test_model.py |
| sense of the feedback through C | the pole at R_C (C_C - C) with ideal Q2 and Q3, within 1% | tests/test_model.py |
| gain, bandwidth and peaking of the paper's model | the same elements as a linear ngspice circuit, within 0.5% and 0.02 dB | tests/test_model.py |
| one npn13G2 of the nodal model | ngspice's y-parameters of the same instance from 1 GHz to 100 GHz, within 5% at tt and slow_hot | tests/test_nodal.py |
| gain, bandwidth and peaking of the nodal model | its own elements as a linear ngspice circuit, within 0.5% and 0.02 dB | tests/test_nodal.py |
| poles of the nodal model | a single pole of R C, a pole pair of quality factor 5, and a right-half-plane pair | tests/test_nodal.py |
| temperature of the card's resistances | the card's value times the temperature ratio to its exponent | tests/test_nodal.py |
| an rppd string's pi | the resistance and end capacitances from printed y-parameters | tests/test_predict.py |
| the figures of a response | a single pole and a second-order pair of quality factor 1 | tests/test_model.py |

## Speed

`python3 tools/model_speed.py build/speed` at commit dfb4864 measured one evaluation of equations (2) to (7) (the response and the poles) at 0.601 ms, as the mean of 1,000, one evaluation of the nodal model (the response, poles and zeros) at 48.7 ms, as the mean of 20, and one ngspice .ac of the schematic in its bench at 1.15 s, as the mean of 3. The sympy derivation takes 3.3 s once in each process.
