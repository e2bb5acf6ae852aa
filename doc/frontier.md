# Offset and bandwidth frontier of pcf_stage

## Design

The rows that bind pcf_stage pull against each other. More Q1 instances a side average the 10% emitter-area draw of each npn13G2 and lower the input offset, but their capacitance on c1p, c1n and the inputs lowers the bandwidth. The architecture therefore has the sizing map offset against bandwidth and gain over the counts of Q1, Q2 and Q3 and the tail current, and add the offset-cancellation loop if no point meets both the offset row and the bandwidth row. This study is that map. cedar_peak/frontier.py runs it, and `cedar-peak frontier` is its command.

The study has run three times. The first run, on the stage without the loop, showed that no point closes both rows, and the stage gained the loop. The second mapped the stage with its loop, whose residual offset is measured with the loop closed, over the count of Q1. The command now maps the count and the Nx of Q1 together and reports Q1's self-heating. The sizing reads the third run's table.

Each design point is sized with sizing.Point from its counts a side and its tail, at 8.0 mA of core current, so each follower takes half of what the tail leaves. procedure.close_gain then picks the least whole-ohm Rc that gives the gain row plus 0.5 dB at gain_low on the schematic. Every other value comes from sizing.size as for the committed stage.

| held fixed | value |
|---|---|
| core current | 8.0 mA, the tail and both followers |
| feedback C | 16 fF |
| Q2 count | one a side for each 0.5 mA of a side's current, unless the grid names it |
| Nx | 1 on every npn13G2 in the first two runs, and in the third 1 on every npn13G2 but Q1, whose Nx the grid names, and the 1 mA cascodes of the tail, the follower sinks and the correction tail, which take 2 |
| offset loop | as sizing.size draws it, in the second and third runs |
| source | 50 ohm a side |
| load | an identical stage with 20 fF a side, on its own supply and ibias |

The grid of the first run held Q1 of 4, 8, 12 and 16 a side with Q3 of 2 and 4 at the 4 mA tail, Q2 of 8 and Q3 of 6 at eight Q1 and four Q3, and the 5 mA tail (1.5 mA a follower) at eight and twelve Q1 with four Q3. The grid of the second run held Q1 of 4, 6 and 8 a side with four Q2 and four Q3 at the 4 mA tail. The grid of the third holds, with the same Q2, Q3 and tail, one Q1 a side of Nx=4, two of Nx=2 and of Nx=4, four of Nx=1 and of Nx=2, and six and eight of Nx=1.

## Method

The offset is measured on each point's schematic, and the bandwidth and gain on a klayout-pex netlist of its layout.

| figure | netlist | corners | bench |
|---|---|---|---|
| input offset sigma | schematic | slow_hot, gain_low | benches/offset.sp, 40 mismatch samples |
| bandwidth | klayout-pex 0.11.1, 2.5D engine, RC mode | slow_hot, gain_low | benches/ac.sp |
| gain | klayout-pex 0.11.1, 2.5D engine, RC mode | gain_low | benches/ac.sp |
| Q1 self-heating rise | schematic | slow_hot and gain_low at 3.135 V, 3.3 V and 3.465 V | operating point of benches/dc.sp, the thermal node of every Q1 |

The offset samples are drawn with seeds 1 to 40 from the kit's mismatch sections, as the sign-off draws them. The bench prints vos_mv, the signed input offset of one sample, and the study takes the sample standard deviation of the 40 values. Each point gets its own folder under build/frontier, named from its counts and tail as q1_2x2-q2_4-q3_4-tail_4ma, where 2x2 gives Q1's count and Nx, which holds the Rc search, the record and schematic under cells/, the layout, the extraction under build/pex/ and one run folder a sample. klayout-pex replaces each cap_cmim by its typical value, so the extracted figures do not follow the capacitor corners.

## Running the study

`python3 -m cedar_peak frontier` measures every point and then writes cells/frontier.csv, doc/frontier.svg and the table below, which it puts between the two marker comments of this document. `python3 -m cedar_peak frontier --plot` redraws the plot and the table from cells/frontier.csv without simulating. The csv holds one row a point in the order of the table, and its first line says which command wrote it.

The runs share a pool of four workers, each of which starts one ngspice or klayout-pex process at a time, and every ngspice run has its own folder and one thread. The run of this study drew its layouts one at a time, because the kit's PCell library wrote its preprocessed modules under fixed names in the shared temporary folder. Each PCell run of `cedar-peak layout` now has a temporary folder of its own. The command first checks the kit, klayout-pex, the specification, both benches and the markers of this document. A point that fails to size, lay out, extract or simulate stops the command with one line that names the point, and nothing is written then.

Two Q2 a side at eight Q1 and four Q3 were left out of the first grid, and two Q1 of Nx=1 a side out of the second and third. The layout generator stops on those records with "XQ2n1 has no room for a cut on its terminal b" and "XQ1n1 has no room for a cut on its terminal b". With 1 mA in each instance, the emitter's strap falls across the base strip of an Nx=1 device and leaves no room for the base's Via1 cut beside it. Both stand as listed misses in tests/test_layout.py. Since the third run the generator draws every Nx of the kit's model, from 1 to 10.

## Frontier without the loop

The table below is the first run's, on the stage without the loop, as the command wrote it at commit 7960867. Its offset columns come from the schematic, and its bandwidth and gain columns from the klayout-pex netlist. The column of rows missed judges the offset row (2 mV) and the bandwidth row (18 GHz) at the worse of the two corners and the gain row (12 dB) at gain_low.

| Q1 | Q2 | Q3 | tail (mA) | follower (mA) | Rc (ohm) | offset sigma at slow_hot (mV) | offset sigma at gain_low (mV) | bandwidth at slow_hot (GHz) | bandwidth at gain_low (GHz) | gain at gain_low (dB) | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 4 | 2 | 4 | 2 | 146 | 4.31 | 4.55 | 21.58 | 22.06 | 12.56 | offset |
| 4 | 4 | 4 | 4 | 2 | 145 | 3.47 | 3.54 | 21.74 | 22.58 | 12.53 | offset |
| 8 | 4 | 2 | 4 | 2 | 120 | 2.78 | 2.92 | 15.69 | 15.54 | 12.73 | offset, bandwidth |
| 8 | 4 | 4 | 4 | 2 | 120 | 2.62 | 2.69 | 16.82 | 16.92 | 12.77 | offset, bandwidth |
| 8 | 4 | 6 | 4 | 2 | 119 | 2.25 | 2.26 | 15.63 | 16.03 | 12.70 | offset, bandwidth |
| 8 | 8 | 4 | 4 | 2 | 119 | 2.40 | 2.46 | 14.26 | 14.85 | 12.69 | offset, bandwidth |
| 12 | 4 | 2 | 4 | 2 | 111 | 2.56 | 2.80 | 11.45 | 11.22 | 12.74 | offset, bandwidth |
| 12 | 4 | 4 | 4 | 2 | 111 | 1.89 | 1.98 | 12.71 | 12.54 | 12.79 | bandwidth |
| 16 | 4 | 2 | 4 | 2 | 107 | 2.11 | 2.34 | 8.78 | 8.61 | 12.79 | offset, bandwidth |
| 16 | 4 | 4 | 4 | 2 | 106 | 1.48 | 1.55 | 9.84 | 9.66 | 12.74 | bandwidth |
| 8 | 5 | 4 | 5 | 1.5 | 101 | 2.32 | 2.34 | 15.08 | 15.10 | 12.73 | offset, bandwidth |
| 12 | 5 | 4 | 5 | 1.5 | 92 | 1.81 | 1.86 | 11.44 | 11.30 | 12.81 | bandwidth |

Every bandwidth and gain of this table was measured on a netlist extracted by klayout-pex 0.11.1.

The csv of this run was made by `python3 -m cedar_peak frontier` on the working tree that became commit 7960867, and it measured the 12 points in 701 s of wall time. Its plot is doc/frontier.svg at that commit.

## Checks

The sigma of the point with eight Q1, four Q2 and four Q3 was recomputed from its 80 run logs with numpy and agreed with the csv to the last printed digit. The same offset bench on the record of commit 8e09b2d, which differs from that point only in its Rc of 139 ohm against 120 ohm, gave 2.58 mV at slow_hot, the figure the architecture records for the first landed stage. `cedar-peak extract` was run on a copy of that point's record, schematic and layout, with its own klayout-pex run and its own decks, and gave the bandwidths and the gain of the table's row.

tests/test_frontier.py holds the sigma to a hand calculation, reads back the csv, fails a garbled or missing csv and a failed point with one line, fixes the grid's order and content, and checks that a point just past a row's line lands on its far side in the plot.

## Decision on the offset-cancellation loop

The stage needs the offset-cancellation loop, because no point of the grid meets the offset row and the bandwidth row together. Only the points with four Q1 a side meet the bandwidth row, at 21.58 GHz with two Q3 and 21.74 GHz with four at slow_hot, and their offset sigma is 4.55 mV and 3.54 mV at gain_low, well over the 2 mV row. Only three points hold the offset under 2 mV at both corners. Twelve Q1 and four Q3 at the 4 mA tail reach 1.98 mV at gain_low, above the 1.7 mV aim, at 12.71 GHz. Sixteen Q1 and four Q3 reach 1.55 mV at 9.84 GHz, and twelve Q1 at the 5 mA tail reach 1.86 mV at 11.44 GHz. Each of them misses the bandwidth row by more than 5 GHz at slow_hot.

The other counts do not close the gap. At eight Q1, six Q3 lowers the offset from 2.69 mV to 2.26 mV at gain_low, eight Q2 to 2.46 mV, and the 5 mA tail to 2.34 mV, and each of them lowers the bandwidth at slow_hot from 16.82 GHz to between 14.26 GHz and 15.63 GHz. Two Q3 raise the offset at every Q1 count. The gain row holds at every point, between 12.53 dB and 12.81 dB at gain_low, so the gain closure does not decide the frontier.

With the loop, Q1 can be chosen for bandwidth, and the offset of four Q1 a side is the one the loop must correct. The loop gain near 1 that the architecture gives a 1 mA correction pair at gain_low would halve 3.54 mV only to about 1.8 mV, before the pair's own offset, so the loop needs the error amplifier and the buffered coupling of the plan.

The sizing took that point, four Q1, four Q2 and four Q3 a side. On Magic's extraction its offset sigma over the same 40 samples is 4.27 mV at slow_hot and 4.35 mV at gain_low, above the 3.47 mV and 3.54 mV of its schematic, from `signoff run signoff/pcf_stage.toml` at commit 7960867.

## Frontier with the loop

With the loop closed, the offset no longer falls with the count of Q1 alone. Fewer Q1 give a larger uncorrected offset, but also a larger Rc at the same gain and so a larger loop gain, and the loop's own devices set most of the residual. The table is generated by the command from cells/frontier.csv, with the loop gain at gain_low from the ac bench's second sweep on the klayout-pex netlist and Q1's largest self-heating rise at the hot corners from the schematic.

<!-- frontier table, written by cedar-peak frontier from cells/frontier.csv -->
| Q1 | Q1 Nx | Q2 | Q3 | tail (mA) | follower (mA) | Rc (ohm) | offset sigma at slow_hot (mV) | offset sigma at gain_low (mV) | bandwidth at slow_hot (GHz) | bandwidth at gain_low (GHz) | gain at gain_low (dB) | loop gain at gain_low | Q1 rise at 125 C (K) | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 4 | 4 | 4 | 4 | 2 | 145 | 1.57 | 1.99 | 21.53 | 22.44 | 11.91 | 3.80 | 4.09 | gain |
| 2 | 2 | 4 | 4 | 4 | 2 | 145 | 1.07 | 1.35 | 21.09 | 21.94 | 12.40 | 3.79 | 3.81 | none |
| 2 | 4 | 4 | 4 | 4 | 2 | 119 | 1.04 | 1.30 | 17.21 | 17.31 | 12.34 | 3.07 | 1.95 | bandwidth |
| 4 | 1 | 4 | 4 | 4 | 2 | 144 | 0.59 | 0.76 | 20.95 | 21.72 | 12.57 | 3.76 | 3.56 | none |
| 4 | 2 | 4 | 4 | 4 | 2 | 118 | 0.59 | 0.74 | 16.91 | 17.03 | 12.61 | 3.06 | 1.82 | bandwidth |
| 6 | 1 | 4 | 4 | 4 | 2 | 127 | 0.66 | 0.82 | 18.55 | 18.92 | 12.68 | 3.30 | 2.31 | none |
| 8 | 1 | 4 | 4 | 4 | 2 | 118 | 0.66 | 0.83 | 16.46 | 16.56 | 12.74 | 3.06 | 1.70 | bandwidth |

Every bandwidth and gain of this table was measured on a netlist extracted by klayout-pex 0.11.1.
<!-- end of the frontier table -->

![Offset sigma at slow_hot against bandwidth at slow_hot, with the loop](frontier.svg)

The plot sets the offset sigma at slow_hot against the klayout-pex bandwidth at slow_hot, with the offset row, the 1.7 mV the design aims at and the bandwidth row drawn as lines. The csv, the table and the plot were made by `python3 -m cedar_peak frontier` on the working tree that became commit 4f5f4c8, which measured the seven points in 736 s of wall time with its four workers.

Fewer and larger Q1 are wider. One Q1 of Nx=4 a side is the widest point, at 21.53 GHz at slow_hot, but it gives 11.91 dB at gain_low on klayout-pex's netlist, under the gain row, and 1.99 mV of offset sigma at gain_low, over the aim. Two Q1 of Nx=2 reach 21.09 GHz against 20.95 GHz for four of Nx=1, with the same emitter area, since each pair of emitters shares one device's base and collector strips and one substrate junction. Twice that emitter area, two Q1 of Nx=4 or four of Nx=2, costs about 4 GHz. The residual offset follows the count of instances and not their Nx, because the kit draws the area of each instance whatever its Nx. It is 1.35 mV at gain_low with two instances a side and 0.76 mV with four.

The sizing takes, among the points whose Q1 count the layout draws as a common centroid and that meet the gain and bandwidth rows, the widest whose offset at the worse of slow_hot and gain_low is within the 1.7 mV aim, and the least offset only where none is within it. That is four Q1 of Nx=1 a side, with 20.95 GHz and 0.76 mV. Six Q1 a side meet the bandwidth row by 0.55 GHz at slow_hot, and two Q1 of Nx=4, four of Nx=2 and eight of Nx=1 miss it.

The layout draws each centroid row as the mirror image of its left half with the sides swapped, so that c1p and c1n run alike. The p and n sides then share a centroid only in blocks of four pairs, ABBA in each half. Two Q1 a side fall in the order p n p n, whose two sides lie 9.15 um apart at Nx=2. Before the sizing knew that, it chose two Q1 of Nx=2, the widest point within the aim, with 21.09 GHz and 1.35 mV. `signoff run signoff/pcf_stage.toml` on that stage, on the working tree before commit 4f5f4c8, passed drc and lvs, caught all five faults and met every row but those of the unwritten neighbour bench, with 23.1 GHz at slow_hot and an offset sigma of 1.22 mV at gain_low on Magic's netlist. Its Q1 row failed the project's common-centroid test, and the gain of 0.14 GHz over four Q1 did not pay for that, so the sizing now takes only counts that the layout draws as a common centroid.

The second run, at commit 07f84b6, held every npn13G2 at Nx=1 and gave 20.53 GHz for four Q1, 18.39 GHz for six and 16.37 GHz for eight at slow_hot. The same grid as this run with the cascodes at Nx=1, run by the same command on the working tree before commit 4f5f4c8, gave those three figures again to the last digit, and 21.20 GHz for one Q1 of Nx=4 and 20.90 GHz for two of Nx=2. By the rule above it would have chosen the same point. The cascodes of Nx=2 lowered the gain closure's Rc by one or two ohm and raised the bandwidth of every point by 0.07 GHz to 0.42 GHz at slow_hot.

## Self-heating

The kit's npn13G2 model holds from -40 C to 125 C, and entry 17 of "Design review findings" asks that every junction stay at or under 125 C at the hot corners. The hot corners, slow_hot and gain_low, are themselves at 125 C, so every junction that dissipates passes 125 C, and no bias meets that row. The thermal node of the model carries the rise over the ambient, which is the model's rth times the dissipated power, with rth = 3.26 kK/W times (4/Nx) to the power 0.9. `cedar-peak size` reads that node for every npn13G2 at the hot corners and at 3.135 V, 3.3 V and 3.465 V, writes each group's largest rise into the record, and lists the groups in cells/sizing.md. The check ends the sizing only where the hot corners lie under 125 C, where a junction could be held. At 125 C it reports the breach, which stands in signoff/pending as unmet. tests/test_heating.py holds that reading to a hand calculation. One npn13G2 at 1 mA and 125 C, with its collector at 1.6 V, rises 16.54 K at Nx=1 and 4.51 K at Nx=4, and the kit's rth times the power at its terminals gives the same to within 0.1%.

Q1's rise depends on its power per emitter, so four Q1 of Nx=1 at 0.5 mA each rise 3.56 K and two of Nx=2 at 1 mA rise 3.81 K, as the frontier's table gives. The hottest devices are the 1 mA cascodes of the tail, the follower sinks and the correction tail. `python3 tools/junction_attempts.py` sizes those three groups at Nx of 1, 2 and 4 on the committed record, runs the same reading, and prints the hottest device of each attempt. On the tree of commit 4f5f4c8 it gave the following.

| attempt | cascodes of 1 mA | hottest device | rise (K) | junction (C) | Q1's rise (K) |
|---|---|---|---|---|---|
| 1 | Nx=1 | XQSp0, a follower sink cascode, at gain_low and 3.465 V | 13.45 | 138.4 | 3.47 |
| 2, the stage | Nx=2 | XQSn0, a follower sink cascode, at gain_low and 3.465 V | 6.93 | 131.9 | 3.56 |
| 3 | Nx=4 | XQ3p0, a follower, at slow_hot and 3.465 V | 6.27 | 131.3 | 3.62 |

The stage takes Nx=2 for those cascodes. At Nx=4 the hottest junction becomes a Q3, which carries the signal and whose larger Nx would cost bandwidth, and it stands only 0.6 K cooler than at Nx=2. The hottest junction of the stage is therefore 131.9 C, and pending row unmet:check:thermal_rise gives that figure.
