# pcf_stage and cdp_stage

## Design

pcf_stage is the PCF cascode differential pair of "A wideband amplifier topology based on positive capacitive feedback" (Section 2, Fig. 1) on IHP SG13G2. Each half has an input pair Q1, a common-base cascode Q2 whose emitter is the low-impedance node of the transimpedance stage, a collector load Rc, an emitter follower Q3, and a cap_cmim C from the Q3 emitter back to the Q2 emitter of the same half. cdp_stage is the same cell without C.

Nets are named by the half whose Q1 base they follow. The half driven by inp has the nets c1p (Q1 collectors and Q2 emitters) and c2p (Q2 collectors, Rc and the Q3 bases), and its follower drives outn.

| part | devices | nets |
|---|---|---|
| input pair Q1 | npn13G2, four a side | inp, inn, c1p, c1n, tail |
| cascode Q2 | npn13G2, four a side, bases on vcas | c1p, c1n, c2p, c2n |
| load Rc | rppd, 144 ohm | vcc, c2p, c2n |
| follower Q3 | npn13G2, four a side | c2p, c2n, outn, outp |
| feedback C | cap_cmim, 17 fF, pcf_stage only | outn to c1p, outp to c1n |
| follower sink | rppd of 425 ohm, two npn13G2 cascodes of Nx=2, two sg13_lv_nmos | outn, sinkp, sinkdp and the same on the n side |
| tail source | four npn13G2 cascodes of Nx=2, four sg13_lv_nmos | tail, taild |
| mirror reference | one sg13_lv_nmos, diode connected | ibias |
| cascode base reference | rppd from vcc, rppd and a diode-connected npn13G2 to vee, cap_cmim bypass | vb, vbd |
| Vcas network | rppd from vcc, rppd and a diode-connected npn13G2 into the tail, cap_cmim bypass | vcas, vcasd |
| loop filter | rppd string of 500 kohm a side from each output, 5 pF cap_cmim between the two filtered nodes | outp, outn, lpp, lpn |
| error amplifier | npn13G2, eight a side, 20 uA tail, rppd loads from vcas through a tap | lpp, lpn, eae, eap, ean, shp, shn |
| loop followers | npn13G2, two a side, base on the tap, collector fed from vcc through an rppd, 50 uA sink | shp, shn, fcp, fcn, fop, fon, fsp, fsn, fsdp, fsdn |
| correction pair | npn13G2, four a side, 1 mA tail, collectors on the Q2 emitters, 1 pF cap_cmim between its bases | fop, fon, c1p, c1n, ce |
| loop sources | an npn13G2 cascode on vb over an sg13_lv_nmos, for the amplifier and for the correction tail, whose cascode is of Nx=2 | eae, ead, ce, ced |

The values come from cells/pcf_stage.json, which `cedar-peak size --source 50` writes. The figures in this table are rounded from the record.

## Bias

The tail carries 4 mA and each follower 2 mA, set by sg13_lv_nmos mirrors from the 100 uA into ibias. Each mirror output sits under an npn13G2 cascode whose base is vb. vb is one V_BE and the drop across an rppd above vee, fed with about 200 uA from vcc, so the source drains sit near that drop at every temperature and stay under 1.32 V with or without current into ibias. A follower sink also has an rppd in series above its cascode, which takes part of the drop from the output so that the cascode stays under 1.4 V at 3.465 V while current flows. With no current into ibias the cascodes carry almost no current, and their V_CE is not held under 1.4 V.

Vcas is referenced to the tail. About 80 uA flows from vcc through an rppd into vcas, and on through a second rppd and a diode-connected npn13G2 into the tail, so V_CE1 is close to the drop across the second rppd, about 0.5 V to 0.7 V over the corners.

## Offset loop

The offset row does not close without help, so each cell carries the offset-cancellation loop of the architecture. The loop senses each output through a string of rppd segments, 500 kohm in all, into lpp and lpn, with a 5 pF cap_cmim between the two filtered nodes. That low-pass is the loop's one dominant pole, at 31.8 kHz by hand. The error amplifier, eight npn13G2 a side on a 20 uA tail, takes lpp and lpn on its bases. Its loads hang from vcas, which follows the output common mode one V_BE and V_CE1 up, through a tap rppd that drops 0.16 V and a load rppd that drops 0.29 V. A follower a side, two npn13G2 with its base on the tap, buffers the amplifier from the correction pair's r_pi and shifts the level down by one V_BE. Its collector is fed from vcc through an rppd, and its emitter is sunk by 50 uA through an rppd, an npn13G2 cascode and an sg13_lv_nmos, as the stage's own follower sinks are. The correction pair, four npn13G2 a side on a 1 mA tail, pulls its collector current from c1p and c1n, the emitters of Q2, so the signal path gains only the pair's collector capacitance.

A 1 pF cap_cmim between fop and fon holds the correction pair's bases still in the signal band. Without it, c1p and c1n reach those bases through the pair's C_mu, and the follower's output resistance of about 500 ohm turns that into a collector current that looks like about 76 fF more on each Q2 emitter. That damped the peaking of C, on the schematic at tt with 18 fF from 2.17 dB to 0.91 dB, which the model of the PCF paper does not hold, and the model rows failed at tt and slow_hot by 27% of 1 dB. The capacitor adds a pole to the loop near 160 MHz, far above its crossover.

The chain that senses outp corrects c1p. A positive output offset lowers eap, shp and fop, so the pair takes less current from c1p, the half that drives outn lets outn rise, and the offset falls. The loop divides the output offset by 1 + L, and the residual is the uncorrected offset over 1 + L plus the offsets of the amplifier, the followers and the correction pair, which L divides less or not at all.

Every source of the loop is a leg of the ibias mirror under an npn13G2 cascode on vb, as the tail and the follower sinks are, so no sg13_lv_nmos sees more than 1.32 V with or without current into ibias. The amplifier's tail is one sg13_lv_nmos finger of 1 um against the mirror's 2.5 um fingers, and it runs at 18 uA to 19 uA. The correction tail adds 0.5 mA to each Q2 and Rc, so each Rc carries 2.5 mA. The Vcas divider's top rppd carries the amplifier's tail as well, and V_CE1 is set at 0.75 V instead of 0.65 V, which lifts c1p, c1n and the correction pair's emitters together and keeps the correction tail's cascode above 0.4 V at peak_high and 3.135 V.

The loop's levels follow from four V_BE. The amplifier's emitters sit one V_BE under the outputs, its tap 0.16 V under vcas, the followers one V_BE under the tap and the correction emitters one V_BE lower. Because vcas and the outputs both follow vcc and the output common mode, the loop's V_CE stay within 0.4 V to 1.4 V at every corner and supply while the stage is biased.

The sizing measures the loop's figures (Sizing, below). Its report, cells/sizing.md, gives the loop gain, the ratio of the gain at 100 MHz to the gain at 1 Hz less one, from 3.74 at gain_low to 23.3 at peak_high, and the high-pass corner at every corner. A larger tap drop raises the loop gain at every corner alike, and the crossover at peak_high limits it, because the loop gain spreads about sixfold from gain_low to peak_high with temperature and the resistor corners. The tap drop of 0.16 V was taken after 40-sample runs of the offset bench on the schematic at gain_low, on the working tree before commit 07f84b6, gave 1.29 mV with a tap drop of 0.11 V and 0.76 mV with 0.16 V.

`python3 tools/loop_hand.py` computes the loop gain at tt by hand, as the filter's division into the amplifier's input resistance times the amplifier's gm times the tap resistance times the correction pair's gm times Rc, with each gm and gpi read from the schematic's operating point, and the high-pass corner as the filter's pole times the square root of (1 + L) squared less two. On the tree of commit 07f84b6 it gave 11.4 by hand against 10.1 from the ac bench, 13% high, since the hand product leaves out the followers and Q3, whose gains fall just short of one, and 0.487 MHz against 0.455 MHz for the corner.

## Sizing

`cedar-peak size --source 50` sizes the stage in the order of the architecture and writes the two records and a report, cells/sizing.md. Every search runs ngspice on the schematic, and the steps that judge peaking or bandwidth add the lumped wiring capacitance of the last extraction, net to net, from cells/pcf_stage.wiring.csv. `cedar-peak wiring NETLIST` writes that table from an extraction by Magic, which keeps each cap_cmim as a device, so the table holds wiring alone.

| step | rule | result |
|---|---|---|
| counts and tail | from the frontier table cells/frontier.csv, the points whose Q1 count the layout draws as a common centroid and that meet the gain row at gain_low and the bandwidth row at slow_hot and gain_low on klayout-pex's netlist, then the widest whose offset sigma at 125 C is within the 1.7 mV aim | four Q1 of Nx=1, four Q2 and four Q3 a side, 4 mA tail, 2 mA a follower |
| Rc | the least whole ohm that gives the gain row and 0.5 dB at gain_low, by scipy's brentq on the ac bench | 144 ohm |
| dc checks | equation (1), the V_CE window and the MOS stress, biased and with ibias at zero, and the supply current, at every corner and at 3.135 V, 3.3 V and 3.465 V | every check holds |
| C | the largest whole fF whose peaking at peak_high stays under 0.8 dB, by bisection, then the largest of those whose overshoot there stays under 15% | 17 fF |
| loop corner | the high-pass corner of the ac bench's second sweep at every corner, at or under 1 MHz | 0.79 MHz at fast_cold at most |
| loop crossover | the dominant pole by hand times the square root of L squared less one at the corner of largest L, at or under 1 MHz | 0.741 MHz at peak_high |
| loop stability | the ringing of the loop bench at the corner of largest L, under 10% | 0.035% |
| correction range | three sigma of the uncorrected offset at gain_low, 3.61 mV, held at the input, where the correction pair must keep half of its gm | 35% of its tail steered, 88% of its gm left |
| junction | the largest thermal-node rise of each npn13G2 group at slow_hot and gain_low and at every supply, against the model's 125 C, which ends the sizing only at an ambient under 125 C | 131.9 C at XQSn0, and every group over 125 C |

The current budget is the architecture's, 8.0 mA of core current shared between the tail and the two followers, with the 100 uA of ibias and the bias networks on top, under the 10 mA row. The frontier's points all hold 8.0 mA of core current. Equation (1) of the PCF paper, V_OUT = V_IN for a cascade of identical stages, is checked as the difference between each follower output and the Q1 base of its half, within 10 mV, with the input at the stage's own output common mode. The dc checks read the node voltages of every npn13G2 and sg13_lv_nmos instance of the schematic, so a failure names its device. They run before C is chosen, since C does not move the operating point, and again on both final records. A failed check ends the command with one line that names the check, the corner, the supply and the device, and writes no record.

Without the loop no point of the frontier met the offset row and the bandwidth row together, and the stage gained the offset-cancellation loop. With the loop the frontier's residual offset stays within the 1.7 mV aim at every point but one, and the sizing takes the widest point whose Q1 count the layout draws as a common centroid, four Q1 of Nx=1 a side. The report gives the gain at gain_low with the lumped wiring, 12.47 dB, where the search for Rc runs without it. "Offset and bandwidth frontier of pcf_stage" gives both tables and the decision.

The wiring table has to come from the layout of the chosen point. The sizing was therefore run three times, with `cedar-peak size` and `cedar-peak wiring` on the netlist of `signoff sim signoff/pcf_stage.toml ac --corner peak_high` in turn, on the tree that became commit 7960867. The first run, on the wiring of the eight-Q1 layout, chose 17 fF, which peaked 0.968 dB at peak_high on Magic's extraction. The wiring of that four-Q1 layout gave 16 fF, and the wiring of the 16 fF layout gave the same record again. The lumped wiring underestimates the peaking of the extraction by about 0.1 dB, which the 0.8 dB target leaves room for under the 1.0 dB row. The stage with its loop took the same steps three times on the working tree before commit 07f84b6. The wiring of the loop's first layout gave 18 fF, which peaked 0.723 dB at peak_high on Magic's extraction. With the capacitor between the correction pair's bases added, the first run chose 17 fF, which peaked 0.979 dB there, and the wiring of the 17 fF layout gave the same record again, at 0.809 dB. With the cascodes of Nx=2, on the working tree before commit 4f5f4c8, the first run on the wiring of a two-Q1 layout chose 17 fF, which peaked 0.816 dB at peak_high on Magic's extraction. The wiring of that layout gave 16 fF, at 0.640 dB, and the wiring of the 16 fF layout gave the same record again. The tighter spacing of the last area attempt (see Area) moved the wiring again. On the working tree that became commit 86e951d, the sizing on the wiring of attempt 3, drawn at 16 fF, chose 17 fF, which peaked 0.718 dB at peak_high on Magic's extraction, and the wiring of the 17 fF layout gave the same record again.

## Layout

`cedar-peak layout` writes build/gds/NAME.gds. KLayout instantiates the SG13_dev PCells for the record's sizes, and a gdstk generator places them in rows that are mirror images about the vertical axis, with Q1 and Q3 in common centroids and a dummy at each end of each row. A contacted ptap guard ring on vee surrounds the cell, with fingers across it between the rows (see Layout rules). Every net is labelled on metal in the top cell, and the ports also carry pin shapes.

The rows run from the bottom as follows. Two rows hold the sg13_lv_nmos sources with their substrate taps, and the row of bias npn13G2 cascodes and diodes sits under the Q1 row. The correction pair shares the Q1 row, in a common centroid of its own at the row's ends with two dummies at each end, so that its collectors meet c1p and c1n in the one gap between the Q1 and Q2 rows. Q2 and Q3 follow. Above them the filter row holds the 5 pF filter capacitor on the axis, the follower sink resistors beside it and the two filter strings outward, and the error amplifier has a common-centroid row of its own with two dummies at each end. The top row holds the bias passives, the amplifier's loads and the loop's followers. Every second segment of an rppd string stands upside down, so that neighbouring heads meet at one end and join by a Metal1 strap, which carries the label of the inner node.

The loop made the cell 42,513 um2 against 22,217 um2 before it, and the cascodes of Nx=2 made it 42,700 um2. c1p and c1n run about 119 um against 65 um before the loop, because the correction pair sits at the ends of the Q1 row. The area attempts below brought the cell to 37,176 um2.

Each signal net stays in the one routing gap between the rows that it joins, and none uses a side spine. Q2 sits under the Q3 of its half, and its collector rises at its middle into the gap under the Q3 row. Each Rc stands upside down in the Q3 row beside the vertical axis, with its vcc head next to the supply strap above. Each C sits at the outer end of the Q2 row, and tail runs on Metal3 over the Q1 emitters. The first layout routed every net through channels and side spines, and the wiring on c2p and c2n alone cost 4.5 GHz at slow_hot. The routing attempts below were each run with `signoff run signoff/pcf_stage.toml --only drc,lvs,pex,spec` at C of 11 fF, and the capacitance is the sum of the extracted wiring on the net.

| attempt | commit | change | bandwidth at slow_hot | c2p | c1p |
|---|---|---|---|---|---|
| 0 | 86631f6 | channels and side spines | 14.8 GHz | 44.6 fF | 64.9 fF |
| 1 | not committed alone | each net in one gap, Q2 under Q3, Rc and C beside Q2 | 17.9 GHz | 10.7 fF | 27.8 fF |
| 2 | 7f2c989 | tail over the Q1 emitters, vcc and vee spines on both sides | 18.3 GHz | 10.7 fF | 24.8 fF |
| 3 | af1468d | quarter-row centroid blocks for Q1, out spines from the C terminal, 2.5 um signal clearance | 18.5 GHz | 10.6 fF | 24.9 fF |
| 4 | 68e7ec3 | emitters leave clear of the collector vertical | 18.6 GHz | 10.6 fF | 24.9 fF |


### Area

The stretch row asks for a bounding box of at most 20,000 um2. Attempts 1 to 3 changed the spacing constants of the layout generator on copies of the working tree and were run with `signoff run signoff/pcf_stage.toml --only drc,lvs,pex,spec`. Attempts 0 and 4 are the whole `signoff run signoff/pcf_stage.toml` on the working tree itself. Every attempt passed `cedar-peak rules` on both cells and met every binding row of the specification. The bandwidth is the worst of the five corners on Magic's extraction, at slow_hot in every attempt, and the area is that of pcf_stage.

| attempt | commit | change | area | worst bandwidth | peaking at peak_high |
|---|---|---|---|---|---|
| 0 | not committed alone | the guard ring's fingers on the layout of commit 377f07b | 42,700 um2 | 22.59 GHz | 0.569 dB |
| 1 | not committed alone | 0.3 um between the tracks of a gap where 0.5 um, and 1 um between the devices and the guard ring where 2 um | 40,213 um2 | 22.72 GHz | 0.592 dB |
| 2 | not committed alone | attempt 1 with 1.5 um beside a signal track where 2.5 um | 38,177 um2 | 22.46 GHz | 0.554 dB |
| 3 | not committed alone | attempt 1 with 1 um beside a signal track | 37,159 um2 | 22.10 GHz | 0.558 dB |
| 4 | 86e951d | attempt 3 with its own wiring, which takes C to 17 fF (see Sizing) | 37,176 um2 | 22.21 GHz | 0.718 dB |

A fifth try put 0.4 um between the devices of a row where 0.6 um, for 35,993 um2. The kit's deck then found 66 places of Sal.b where the salicide blocks of neighbouring rppd stood closer than its 0.42 um, and the project's script found M5.f twice between the 1 pF capacitors of the top row, whose Metal5 plates, each wider than 10 um, faced each other 0.4 um apart over 27 um. It was not simulated.

Spacing alone cannot meet the row. The nine rows of attempt 3 are 138.7 um tall together and the ring is 169.5 um wide, so the rows alone, with no routing gap and no ring, cover 23,506 um2. The 5 pF filter capacitor makes the filter row 62.3 um tall where its rppd strings need 39.4 um, and the 1 pF capacitors make the top row 31.3 um tall where its rppd need 20.7 um. The MIM rules of the kit's deck, MIM.c, MIM.d and MIM.gR, say nothing of the layers under a capacitor. Drawn over the active rows, those capacitors would take 33.5 um off the height, about 5,700 um2 at that width, and leave about 31,500 um2 for the cell. This figure is arithmetic on the drawn boxes and was not drawn. The row needs a narrower floorplan besides, and it stays printed as missed in signoff/pending.

## Layout rules

`cedar-peak rules CELL` measures two families of the kit's rules on build/gds/CELL.gds with the project's own KLayout Python script, prints every violation with its place in um, writes build/rules/CELL.txt and fails on any violation. `make rules` runs it on both cells, and CI runs it after the build. The kit's DRC deck runs in the sign-off as well, but it cannot notice a missing guard ring, and its wide-line checks miss the cases listed below.

| rule | layer | held |
|---|---|---|
| LU.b | N+ Activ outside NWell | every part within 20 um of a contacted pSD tie on vee |
| M1.e | Metal1 | 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | 0.6 um beside a line wider than 10 um over a run above 10 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um over a run above 1 um |
| TM2.bR | TopMetal2 | 5 um beside a line wider than 5 um over a run above 50 um |

N+ Activ is Activ outside pSD, the nSD block, NWell and the PWell block, as the kit's deck derives it. A tie is pSD Activ with a contact, whose contacts reach a label vee through Metal1 to TopMetal2 and their vias. The npn13G2 PCell's own p+ ring has no contact and does not count. A tie's reach is its Minkowski sum with a polygon of 256 sides around the 20 um circle, which overreaches the circle by at most 1.5 nm, and the report gives each breach's farthest corner and its exact distance to the nearest tie. A line is wide where it survives a shrink and a regrow by half the width, and the spacing is measured from every line to the wide ones without shielding.

### Guard ring and fingers

The first run of the script, on the layout of commit 377f07b, found 58 breaches of LU.b in each cell. The ring holds the edge of the cell, but N+ Activ in the middle of the Q1, Q2, Q3, error amplifier and top rows lay up to 75.7 um from it. The kit's deck passed the same layout, because it counts the p+ ring of every npn13G2 as a tie. The generator now draws fingers, contacted ptap strips of the ring's width that run across the cell in the gaps between rows and join the ring at both ends. It places them from the device boxes, fewest first, wherever a box of an npn13G2 or an sg13_lv_nmos lies more than 19.5 um from the ring's bottom and top sides and from every tap, and it stops with an error where no gap lies within reach. Each cell now has three fingers, between the Q1 and Q2 rows, between the Q3 row and the filter row, and between the error amplifier and the top row. The farthest corner of N+ Activ then lies 15.767 um from a tie in each cell, at (-31.100, 32.810) um in the bias row, in `make rules` on the working tree that became commit 86e951d.

### The guard-ring fault

The fault no_guard_ring leaves the ring and its fingers out of the layout generator. On a copy of the working tree that became commit 86e951d, the script finds 62 breaches in each cell, the farthest corner 167.451 um from the only ties left, the taps of the nmos rows, and ends with `pcf_stage breaks LU.b; cdp_stage breaks LU.b`. The kit's DRC and LVS, run by hand with `signoff run signoff/pcf_stage.toml --only drc,lvs` on the same copy, both passed both cells. The kit's LU.b counts the npn13G2 rings as ties, and the taps of the nmos rows still join the substrate to vee, so LVS sees no change. This miss of the kit stands in signoff/pending, and the sign-off's fault entry runs the project's script, which must say `breaks LU.b`. The clean layout prints LU.b in its summary line too, so the entry looks for the failure's own words.

### Second opinion

tests/cases/rules/planted.py draws a small layout with planted cases, and tests/test_rules.py runs both the script and the kit's deck (front and back end, recommended rules on) on it.

| planted case | project's script | kit's deck |
|---|---|---|
| Metal1 0.2 um wide, 0.21 um beside a line 0.5 um wide over 4 um | M1.e at (3.000, 0.605) um | M1.e at the same place |
| two Metal1 lines 0.5 um wide, 0.21 um apart over 4 um | M1.e at (3.000, 10.605) um | nothing |
| N+ Activ 30 um from the one tie | LU.b at its far corner | LU.b on the same box |
| N+ Activ 8 um inside an uncontacted p+ ring and 40 um from the tie | LU.b, 40.000 um | nothing |
| N+ Activ whose far corner lies 13 um and 10 um from the tie's corner | no breach, 16.401 um | no breach |

The two misses of the kit stand in signoff/pending. The kit checks each metal against its own wide part with shielding, so a wide line shields itself and two wide lines that face each other are never measured. The last row is the hand figure, the square root of 13 squared plus 10 squared, 16.401 um. The area attempts below met the same miss in a real layout, where two 1 pF capacitors 0.4 um apart gave Metal5 plates wider than 10 um facing over 27 um, which the script flagged as M5.f and the kit's deck passed.

## Wiring

The generator sizes every via array and every wire from the record's branch currents, with a margin of 1.25 over the limits of the SG13G2 Process Specification, Section 2.15, so a change of current in the record re-sizes them. Those limits are 0.4 mA for each Via1 to Via4 cut, 1 mA/um of Metal1 and 2 mA/um of Metal2 to Metal5, for 11 years at 105 C.

| branch | current of one device | devices |
|---|---|---|
| Q1, Q3 | 0.5 mA | four a side each |
| Q2 | 0.625 mA | four a side |
| Rc | 2.5 mA | one a side |
| follower sink rppd | 2 mA | one a side |
| sink cascode, sink sg13_lv_nmos | 1 mA | two a side each |
| tail cascode, tail sg13_lv_nmos | 1 mA | four each |
| correction tail cascode and sg13_lv_nmos | 1 mA | one each |
| loop follower sink | 50 uA | one a side |
| amplifier tail | 20 uA | one |
| mirror reference | 0.1 mA | one |

Each supply runs as a wide strap along every routing gap that it feeds. It enters each gap from the strap of the gap that draws the most current, where its port label sits. Rc and each Q3 collector are fed straight from the vcc strap, and every mirror source is strapped to vee. A resistor head that carries current takes two rows of Via1 cuts, and the emitter, base and feedback terminals of a one-sided signal net take at least two cuts, for their resistance. The kit's contact bar feeds an npn13G2 collector strip along its whole length, so a strip is widened outward where the share of its current that runs past the cuts needs it. Each cap_cmim terminal rises through a 3 by 3 via array at every level. The follower sink rppd is 3.4 um wide, because each of its heads needs nine contacts of 0.3 mA for its 2 mA with the margin, and the sizing takes every rppd width from its contacts as well as from its body.

The attempts below were each measured with `signoff run signoff/pcf_stage.toml` on Magic's extraction with resistance, at 16 fF. The first layout met the bandwidth row only on the extraction of capacitance alone, which gave 19.4 GHz at slow_hot, 13.9 dB at gain_low and 0.24 dB of peaking at peak_high. With resistance the same layout gave 16.0 dB at gain_low and 0.985 dB of peaking at peak_high, so wire resistance added gain, ate bandwidth and starved the mirrors.

| attempt | commit | change | bandwidth at slow_hot | gain at tt | supply current at tt |
|---|---|---|---|---|---|
| 0 | 6d2a870 | first layout, single cuts | 17.77 GHz | not recorded | 7.1 mA to 7.35 mA over the corners |
| 1 | not committed alone | via arrays and widths from the branch currents, supply port on the busiest strap | 17.33 GHz | 17.71 dB | 7.98 mA |
| 2 | not committed alone | signal tracks of 0.68 um, track widths from the running sum of their currents | 17.47 GHz | 17.68 dB | 7.96 mA |
| 3 | not committed alone | Rc upside down beside the vertical axis in the Q3 row | 17.90 GHz | 17.56 dB | 7.96 mA |
| 4 | not committed alone | two rows of cuts on each resistor head | 17.90 GHz | 17.48 dB | not recorded |
| 5 | 3f842e0 | 3 by 3 via arrays on every cap_cmim terminal | 18.39 GHz | 17.48 dB | 7.96 mA |
| 6 | 2ede549 | collector strips widened, Q2 collector at its middle | 18.41 GHz | 17.48 dB | 7.96 mA |
| 7 | 255caa4 | follower sink rppd 3.4 um wide | 18.35 GHz | 17.48 dB | 7.96 mA |

Attempt 5 found the largest single cost. With one cut a level, Magic put 36.8 ohm in series with C on the c1p side and 14.6 ohm on the outn side. The schematic gives 17.26 dB and 8.00 mA at tt, so the wired stage at attempt 7 lies within 0.3 dB of gain and 0.5% of supply current of it.

## Extraction

Sign-off extracts both cells with Magic, resistance included (`parasitics = "rc"`). The design loop extracts them again with klayout-pex 0.11.1 in its 2.5D engine, RC mode, through `cedar-peak extract`, and runs the ac and dc benches on that netlist at all five corners. `cedar-peak compare pcf_stage` sets the two side by side and fails where they disagree on a row. Each bench of the design loop runs with `.options klu`, and where that finds no operating point, again with a shunt of 1e12 ohm at every node, then with the sign-off's settings. build/pex/CELL/table.md names every run that needed a later setting. In `make extract` on the working tree that became commit 86e951d, the dc run at peak_high of pcf_stage needed the shunt, and it gave 8.955 mA of supply current against 9.055 mA on Magic's netlist.

| corner | bandwidth, Magic | bandwidth, klayout-pex | gain, Magic | gain, klayout-pex | supply current, Magic | supply current, klayout-pex |
|---|---|---|---|---|---|---|
| tt | 29.25 GHz | 26.85 GHz | 15.93 dB | 15.75 dB | 8.863 mA | 8.774 mA |
| slow_hot | 22.56 GHz | 20.66 GHz | 14.22 dB | 14.07 dB | 8.537 mA | 8.464 mA |
| fast_cold | 36.55 GHz | 33.76 GHz | 17.43 dB | 17.19 dB | 9.052 mA | 8.947 mA |
| gain_low | 23.15 GHz | 21.51 GHz | 12.75 dB | 12.61 dB | 8.675 mA | 8.603 mA |
| peak_high | 35.29 GHz | 31.94 GHz | 18.91 dB | 18.66 dB | 8.974 mA | 8.869 mA |

The figures come from `make extract`, `signoff run signoff/pcf_stage.toml` and `make compare` on the tree of commit 07f84b6, on the stage with its offset loop. The two agree on every row at every corner. klayout-pex gives about 8% less bandwidth than Magic, because Magic extracts no resistance in the wires to an npn13G2, while klayout-pex puts resistance in every signal wire and about a tenth more capacitance. klayout-pex replaces each cap_cmim by a fixed capacitor of its typical value, so its runs do not follow the capacitor corners, and its peaking at peak_high is 0.173 dB where Magic's gives 0.809 dB.

The earlier stage of eight Q1 a side, at commit 255caa4, met the bandwidth row on Magic's netlist only, with 18.35 GHz at slow_hot against 16.45 GHz from klayout-pex. `python3 tools/wire_sensitivity.py` took the wire resistance out of that klayout-pex netlist net by net. With it gone from every signal net the bandwidth at slow_hot rose to 17.69 GHz, and c1p and c1n cost the most (16.94 GHz with theirs alone taken out), then outp and outn (16.86 GHz) and the inputs (16.80 GHz). The frontier study then showed that only four Q1 a side meet the row on klayout-pex's netlist.

`python3 tools/feed_resistance.py` computes the resistance from the vcc port to the vcc head of one Rc by hand from the drawn strap, cuts and contact bar. At commit 7960867 it gave 2.33 ohm, against 2.40 ohm from Magic's netlist and 1.63 ohm from klayout-pex's, so Magic's resistance on that path is explained by the drawing.

## Current density

`cedar-peak currents CELL` holds every contact group, via group, wire and rppd body of build/gds/CELL.gds to the limits of the SG13G2 Process Specification, Sections 2.15 and 2.8. It takes the branch currents from an operating point of the klayout-pex netlist in the dc bench at 3.465 V at every corner, with a probe of 1 ohm in series with every device terminal, and holds each branch at its largest current. An sg13_lv_nmos is probed only on the side away from its bulk, since a probe in its source degenerates the mirror, and its other side carries the opposite current. A net's current is parted over its via groups by Kirchhoff's current law, or as a network of 9 ohm a cut where the net has loops. A drawn wire carries the running sum of its flows along its length. The report, build/currents/CELL/report.md, gives every element with its margin, and the command fails on any violation. `make currents` runs it on both cells in CI.

With the offset loop, at commit 07f84b6, the least margin was 8.1% on pcf_stage and 8.0% on cdp_stage, on the Metal1 of c2p beside an Rc head at fast_cold, since each Rc now carries 2.5 mA. With the cascodes of Nx=2, `make currents` on the tree of commit 4f5f4c8 gave 7.2% on both cells at the same wire, and no element exceeds its limit. At commit 7960867, before the loop, it was 16.5% and 16.6%, at the contact group of tail. The limits are given for 105 C and the hot corners reach 125 C. KLU's operating point of these netlists fails from the zero start at some corners, and which corners fail changes with klayout-pex's node order from run to run. The check therefore tries a shunt of 1e12 ohm at every node, then 1e11 ohm, then no shunt, and the report names the setting that converged at each corner. Each setting runs at a relative tolerance of 1e-4, because the check holds the probed currents of every net to 1e-4 of their sum, and at ngspice's default of 1e-3 the probes of a follower sink of cdp_stage at gain_low disagreed by 0.4 uA in 1.84 mA. The shunt of 1e12 ohm comes first since the extraction of commit 65d6e47, on which `.options klu` alone failed at tt and slow_hot of pcf_stage only after about 54 s of gmin and source stepping each, while the shunt converged at all five corners in 11 s to 22 s. With that order `make currents` on the tree of commit 0d27241 took 56 s of wall time and 222 s of processor time for both cells on eight cores, where pcf_stage alone had taken 156 s and 347 s in the old order, and the least margin was 8.0% on each cell.

`python3 tools/currents_schematic.py pcf_stage` runs the same probes on the schematic at tt and sets each branch of the extracted netlist beside it. At commit 7960867 the follower sinks lie farthest from the schematic, at 1.863 mA and 1.879 mA on klayout-pex's netlist against 1.95 mA, 4.4% and 3.6% low, and the tail at 3.85 mA against 3.90 mA. The supply current at tt is then 7.844 mA on Magic's netlist and 7.789 mA on klayout-pex's, against 8.00 mA on the schematic, 1.9% and 2.6% low, where the architecture asks for 2%. The stage of eight Q1 a side, at commit b9ae088, held every branch within 2.5% and its supply current within 0.5%, so the narrower cell's mirror wiring costs current. At commit 4f5f4c8, with the loop and the cascodes of Nx=2, the follower sinks lie 8.0% and 7.6% low on klayout-pex's netlist, at 1.813 mA and 1.822 mA against 1.971 mA, and the supply current at tt is 8.97 mA on Magic's netlist and 8.88 mA on klayout-pex's against 9.18 mA from `signoff sim signoff/pcf_stage.toml dc --schematic --corner tt`, 2.3% and 3.3% low. The miss stands in signoff/pending. At that commit the probes moved no collector current of 0.2 mA or more on the schematic by over 0.06% from the unprobed operating point. The fault `single_cut_rc_feed` of the sign-off run leaves one Rc's vcc head on a single Via1 cut, and the check must name that cut.

## Benches

| bench | figure | method |
|---|---|---|
| dc | idd_ma | current from the stage's own vcc source, which also feeds its ibias |
| dc | vce_max_v, vce_min_v | V_CE of every npn13G2 but the dummies, the loop's among them, from labelled nets, input at the stage's own output common mode |
| dc | mos_v_max_v | largest \|V_DS\|, \|V_GS\| or \|V_GD\| of the sg13_lv_nmos sources, the loop's sources and the mirror |
| dc | standby_mos_v_max_v | the same with no current into ibias, at the end of a dc sweep of the reference from 100 uA down to zero |
| ac | gain_db, bw_ghz, peaking_db | .ac from 10 MHz to 200 GHz at 50 points a decade, 50 ohm a side, identical-stage load with 20 fF a side |
| ac | hp_mhz, loop_gain, loop_peaking_db | a second .ac from 1 Hz to 200 MHz at 20 points a decade: the last frequency where the gain crosses 3 dB under its 100 MHz value, 0 where it never falls that far, the ratio of the gain at 100 MHz to the gain at 1 Hz less one, and the largest gain above its 100 MHz value |
| psrr | psrr_db | .ac from 1 Hz to 1 GHz at 10 points a decade, once from the stage's own vcc and once from the differential input, and the least ratio of the two differential gains, run through `cedar-peak bench` |
| offset | vos_mv | one .ac point at 100 MHz that keeps its operating point, the differential output offset of that operating point over the differential gain at 100 MHz, signed, in mV at the input, run through `cedar-peak bench` |
| step | overshoot_pct | transient of a 20 mV differential step with 2 ps edges, 0.25 ps steps to 300 ps, the largest excursion past the mean of the last 50 ps over the step |
| loop | ringing_pct, loop_gain | transient of 100 us with a 2 mV differential step at 0.1 us, the output's undershoot under its mean of the last 10 us over the recovery from its jump, and the jump over the final output less one |
| startup | final_mv, settle_us, excursion_mv | by hand: transient of 100 us from the operating point with no current into ibias, ibias rising to 100 uA from 1 us to 3 us, the final output offset, the last time the output is 0.5 mV from it, and its span after the ramp |
| model | bw_error_pct, peaking_error_pct | `cedar-peak predict` on the extracted netlist, the nodal model of "Small-signal model of the PCF stage" against the ac bench's circuit, with the figures of equations (2) to (7) beside it |

The dc bench reaches its standby point by that sweep, because an operating point from scratch with every source of the loop off found no solution for the stage under the no-cascode fault at tt and 3.135 V. The sign-off runs every deck with KLU, a gmin of 1e-11, a dynamic gmin stepping that lowers gmin by a factor of 2 a step and a shunt of 1e12 ohm at every node. On the extracted netlist with the loop, ngspice's default solver spent about a minute on the gmin stepping of one operating point, against a few seconds with KLU. KLU alone, or with shunts of 1e11 ohm or 1e12 ohm at every node, or with a gmin of 1e-10, left one to five of the 400 mismatch runs of the psrr and offset benches, at the cold corners, without an operating point. The gmin of 1e-11 found those eleven operating points, each in a run of its own deck.

Which runs fail changes with the order in which Magic writes the devices of its extraction, and that order changes with the size of the environment that signoff runs in. The same stream of commit 44a0d5a, extracted by `signoff run signoff/pcf_stage.toml --only pex` once as it stood and once with a variable of 3,000 characters added to the environment, gave two different netlists, in which the pieces of the same nets are numbered differently. Until that commit the stream itself changed from build to build too, because gdstk wrote the device cells in no fixed order and stamped the time. It now writes them by name with a fixed stamp, and a test builds each cell twice in interpreters of different hash seeds and compares the bytes. `python3 tools/node_orders.py FOLDER --bench BENCH --orders 0 1 2 3` takes the mismatch runs of BENCH that `signoff run` or `signoff sim` left in FOLDER, writes their netlist again with its devices shuffled by a fixed seed for each order, runs every deck on each order and counts the runs without a figure. Order 0 keeps Magic's order and must give the figures of the signoff run again. Shuffling also hands the mismatch draws to other instances, so each order is a fresh set of 200 samples. On the tree of commit 71a3615, with the runs of `signoff sim signoff/pcf_stage.toml offset --samples 40`, orders 1, 2 and 3 left 4, 1 and 3 of their 200 runs without an operating point. Each failed run began with KLU calling a node between rppd segments singular, and then failed in the dynamic gmin stepping, which lowers gmin by a factor of 10 a step, in true gmin stepping, in source stepping and in the transient operating point. With `--options gminfactor=2` every run of orders 0 to 3 converged, and order 0 gave the 200 offsets of signoff sim within 1.6e-5 mV, so the factor changes the path to the operating point and not the point. On the tree of commit 938a7a9, which runs with that factor, orders 7 and 8 still left one run each without an operating point. Both failed with every factor from 1.25 to 10, the first converged with Sparse 1.3, and both converged with the shunt. With `--options rshunt=1e12` on the same runs, all 1,800 runs of orders 0 to 8 converged, and order 0 moved no offset by more than 0.68 uV. Sparse 1.3 took 16 s and 21 s of processor time on the offset decks of fast_cold sample 3 and tt sample 1 from `signoff sim signoff/pcf_stage.toml offset --samples 40` at commit 938a7a9, run again by hand with klu taken out of their .option line, where KLU solves such a run in about 3 s, so the sign-off keeps KLU. The psrr bench has the offset bench's operating point, and on order 1 of commit 71a3615 it failed in the same four samples. `signoff run signoff/pcf_stage.toml --only spec` on the tree of commit 32441d7, with the shunt, gave the table under Results again to its three digits, except the MOS stress with ibias at zero, 0.928 V against 0.929 V at tt and 0.865 V against 0.866 V at fast_cold, and the ringing of the loop's recovery, 0.0613% against 0.0651% at tt, 0.039% against 0.0394% at fast_cold and 0.0375% against 0.0374% at peak_high, where the row's limit is 10%. The runs of the shuffled orders with the sign-off's settings are given under Results.

On the decks of the four failing runs of order 1 with `optran 1 1 1 50n 300u 10u` at the head of their control section, ngspice's transient operating point converged into a second state of the bench, in which the input, which follows the output common mode, sits at 2.64 V at tt, Q1 saturates and the differential gain at 100 MHz falls to 0.005. A transient operating point is therefore no fallback for these benches.

CI's run of commit a76defb still lost tt sample 5 of both the psrr and the offset bench. `signoff sim signoff/pcf_stage.toml offset --samples 40` on the tree of commit 44a0d5a, run ten times with a variable of 17, 130, 251, 388, 509, 640, 777, 901, 1,033 or 1,160 characters added to the environment, gave four device orders. The order of 388 characters lost tt sample 5 as CI had, and the other three found all 200 operating points. Each single change of the settings moved the failures and did not remove them. With pivrel=0.1 added, the order of 388 found tt sample 5 and the other three lost it, and with pivrel=1 the four orders lost 19 of the first 783 runs. The transient operating point, tried again with the input held in a window of 0.8 V to 1.6 V under vcc so that it could not reach the second state, gave 337 mV for tt sample 34 of the order of 17 characters, where the sign-off's settings give 0.151 mV, and 272 mV, -150 mV and -1,159 mV for the same run with other lengths, ramps and steps of its transient, so it returns an unsettled state and no operating point. The first iteration fails in nearly every run, in 188 of the 200 of the order of 17 characters with VBIC's temperature limiting receiving NaN. A deck of the schematic stage alone with every source at zero fails its first iteration in the same way, and no longer does with its sg13_lv_nmos replaced by resistors, so the trouble starts at the mirror and the sinks, which are off at the initial guess. Gmin stepping then finds the operating point in most runs and misses it in a few.

The psrr and offset benches therefore run through `cedar-peak bench`, which writes the deck with signoff's header and netlist, runs it with the sign-off's settings and, where ngspice fails, runs it again on the next rung of a fixed ladder. The rungs add pivrel=0.1, set gminfactor=10, and set rshunt=1e11, one at a time. It prints the figures of the first run that ends clean and the rung that gave them, and exits non-zero when no rung does. signoff takes its figures as printed.

| rung | .option line |
|---|---|
| 1 | the sign-off's, klu gmin=1e-11 gminfactor=2 rshunt=1e12 |
| 2 | the sign-off's with pivrel=0.1 |
| 3 | the sign-off's with gminfactor=10 |
| 4 | the sign-off's with rshunt=1e11 |

On the tree of commit 50878a8, `signoff sim signoff/pcf_stage.toml offset --samples 40` and `signoff sim signoff/pcf_stage.toml psrr --samples 40` with the environment padded by 388 and by 17 characters found every figure. On the order of 388 characters, 199 runs of each bench took rung 1 and tt sample 5 took rung 2, with an offset of -0.303278 mV. Run by hand on that sample, rung 3 gives -0.303278 mV and rung 4 -0.301998 mV. On the order of 17 characters all 400 runs took rung 1. The 399 offsets of rung 1 on the two orders equal those of signoff's own deck runs of the same orders and samples at commit 44a0d5a to the last printed digit, which compares the command with a second simulation by signoff. The least PSRR was 38.94 dB at fast_cold on both orders.

A loop run whose output falls back by less than a tenth of its jump, or still moves by more than 1% of its recovery over its last 10 us, prints an error and no figure. The startup deck integrates by gear at a relative tolerance of 1e-4, because with the defaults, and at some samples with the tighter tolerance alone, the transient stopped with a timestep too small as the sources turned on.

The offset bench reads its offset from the operating point that its .ac run keeps (`.options keepopinfo`), where it once ran a separate operating point first, because an operating point of the extracted stage took 672 Newton iterations and about 3 s at tt, and the bench runs 200 times. `signoff sim signoff/pcf_stage.toml offset --corner gain_low --samples 40` on the tree after commit 0d27241 gave a sigma of 1.139606 mV, the figure of the former deck in the sign-off run of that commit's parent to the last digit, in 108 s of processor time for the 40 samples, where one sample of the former deck took 6.6 s.

The load stage has its own supply and ibias. The input common mode follows the stage's own output common mode through a behavioural source in the bench. The decks are the short forms that the sign-off runs, 200 times each for psrr and offset. A psrr run whose supply-to-differential gain stays under 1e-9 of the single-ended one at every frequency, as a run without mismatch does, prints an error and no figure. A step run whose output still moves by more than 1% of the step over its last 50 ps prints an error and no figure too. The step is read before the self-heating of the instances settles, which over 60 ns raised the output by a further 1.8% of the step at slow_hot and 4.5% at fast_cold in runs of the bench on the schematic of commit 8e09b2d, so the overshoot it reports is the larger one.

## Results

The table gives the worst figure at each corner on Magic's extraction with resistance. Where a row holds at three supplies, the worst supply is named, and where it holds over mismatch samples, the least PSRR of the 40 samples and the sigma of the offset are given. It was written by `python3 tools/corner_table.py build/signoff/pcf_stage/spec/values.csv` after `signoff run signoff/pcf_stage.toml` on the working tree that became commit 86e951d, with the layout of the last area attempt and C of 17 fF. That run ended SIGNOFF OPEN. It passed drc, lvs, pex, rebuilt and lock for both cells, caught all six faults, and met every row of the specification but those of the unwritten neighbour bench.

| figure | unit | tt | slow_hot | fast_cold | gain_low | peak_high |
|---|---|---|---|---|---|---|
| gain | dB | 15.8 | 14.2 | 17.3 | 12.7 | 18.8 |
| bandwidth | GHz | 28.6 | 22.2 | 35.6 | 22.7 | 34.5 |
| peaking | dB | 0.126 | 0.0492 | 0.114 | 0 | 0.718 |
| supply current | mA | 8.97 | 8.71 | 9.13 | 8.83 | 9.05 |
| least V_CE | V | 0.601 at 3.135 V | 0.666 at 3.135 V | 0.485 at 3.135 V | 0.647 at 3.135 V | 0.44 at 3.135 V |
| largest V_CE | V | 1.2 at 3.465 V | 1.19 at 3.465 V | 1.22 at 3.465 V | 1.26 at 3.465 V | 1.28 at 3.465 V |
| MOS stress | V | 0.601 at 3.465 V | 0.581 at 3.465 V | 0.599 at 3.465 V | 0.601 at 3.465 V | 0.587 at 3.465 V |
| MOS stress, ibias at zero | V | 0.927 at 3.465 V | 0.975 at 3.465 V | 0.864 at 3.465 V | 0.988 at 3.465 V | 0.854 at 3.465 V |
| least PSRR of the samples | dB | 42.9 of 40 | 45.7 of 40 | 40 of 40 | 44.5 of 40 | 40.1 of 40 |
| offset sigma | mV | 0.416 | 0.876 | 0.228 | 1.09 | 0.179 |
| overshoot | % | 9.43 | 8.07 | 9.69 | 4.79 | 14.5 |
| loop's high-pass corner | MHz | 0.448 | 0.24 | 0.808 | 0.261 | 0.761 |
| ringing of the loop's recovery | % | 0.0681 | 0.105 | 0.0406 | 0.11 | 0.0339 |

The offset row is met at every corner with the loop, at 1.09 mV sigma at gain_low, against 4.35 mV without it at commit 7960867. The extracted offset lies about 40% above the schematic's 0.76 mV at gain_low, where it lay 23% above it without the loop, and the cause is not known. The loop costs the PSRR row most of its margin, from 54.6 dB to 40.0 dB at the least sample, still over the 25 dB row. The supply current rises by about 1 mA with the loop, to 9.13 mA at fast_cold. The model rows are met at every corner, with the figures in "Small-signal model of the PCF stage". The neighbour and bwx benches are not written yet, so those rows are not measured and stand in signoff/pending. The area stretch row is missed, with 37,176 um2 of bounding box against 20,000 um2 (see Area).

Before the area attempts, with C of 16 fF, the same run on the working tree that became commit 4f5f4c8 gave 22.9 GHz at slow_hot, 1.06 mV of offset sigma at gain_low, 0.64 dB of peaking at peak_high and a least PSRR of 39.7 dB at fast_cold. The stage before that, with the 1 mA cascodes of Nx=1 and C of 17 fF, gave 22.6 GHz at slow_hot, 1.14 mV of offset sigma at gain_low, 0.809 dB of peaking at peak_high and a least PSRR of 38.9 dB at fast_cold, in `signoff run signoff/pcf_stage.toml` on the tree of the commit that followed commit 4aecc7c and moved the dc bench's standby point to the end of its sweep.

With the sign-off's solver settings, `signoff run signoff/pcf_stage.toml --only spec` on the tree of commit 32441d7 found every operating point of its 400 mismatch runs. `python3 tools/node_orders.py FOLDER --bench offset --orders 0 9 10 11` and `--bench psrr --orders 0 1 2 3`, with FOLDER a copy of that run's build/signoff/pcf_stage, found the operating point in all 800 runs of each, and order 0 gave the figures of the sign-off run to the last digit. Its order 1 writes the same netlist as order 1 at commit 71a3615, so it holds the four psrr runs that failed there, and they now converge.

The start-up deck was run on the schematic at every corner with the mismatch sample of the largest offset at gain_low in the sign-off's offset runs, sample 32, by `python3 -m cedar_peak bench benches/startup.sp --figures final_mv settle_us excursion_mv --netlist cells/pcf_stage.spice --header build/signoff/pcf_stage/spec/offset/CORNER_sample_32/header.spice --folder build/startup/CORNER` after the sign-off run of commit 4f5f4c8. The loop settled within 0.5 mV of its final output offset by 3.4 us to 4.9 us, at most 1.95 us after ibias reached 100 uA, the latest at slow_hot, and the output's span after the ramp was at most 7.8 mV, at slow_hot. The stage before the cascodes of Nx=2 settled by 5.2 us at most in the same deck with seeds 28 and 6.
