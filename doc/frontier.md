# Offset and bandwidth frontier of pcf_stage

## Design

The rows that bind pcf_stage pull against each other. More Q1 instances a side average the 10% emitter-area draw of each npn13G2 and lower the input offset, but their capacitance on c1p, c1n and the inputs lowers the bandwidth. The architecture therefore has the sizing map offset against bandwidth and gain over the counts of Q1, Q2 and Q3 and the tail current, and add the offset-cancellation loop if no point meets both the offset row and the bandwidth row. This study is that map. cedar_peak/frontier.py runs it, and `cedar-peak frontier` is its command.

The study has run twice. The first run, on the stage without the loop, showed that no point closes both rows, and the stage gained the loop. The command now maps the stage with its loop, whose residual offset is measured with the loop closed, over the count of Q1. The sizing reads the second run's table.

Each design point is sized with sizing.Point from its counts a side and its tail, at 8.0 mA of core current, so each follower takes half of what the tail leaves. procedure.close_gain then picks the least whole-ohm Rc that gives the gain row plus 0.5 dB at gain_low on the schematic. Every other value comes from sizing.size as for the committed stage.

| held fixed | value |
|---|---|
| core current | 8.0 mA, the tail and both followers |
| feedback C | 16 fF |
| Q2 count | one a side for each 0.5 mA of a side's current, unless the grid names it |
| Nx | 1 on every npn13G2 |
| offset loop | as sizing.size draws it, in the second run only |
| source | 50 ohm a side |
| load | an identical stage with 20 fF a side, on its own supply and ibias |

The grid of the first run held Q1 of 4, 8, 12 and 16 a side with Q3 of 2 and 4 at the 4 mA tail, Q2 of 8 and Q3 of 6 at eight Q1 and four Q3, and the 5 mA tail (1.5 mA a follower) at eight and twelve Q1 with four Q3. The grid of the second run holds Q1 of 4, 6 and 8 a side with four Q2 and four Q3 at the 4 mA tail.

## Method

The offset is measured on each point's schematic, and the bandwidth and gain on a klayout-pex netlist of its layout.

| figure | netlist | corners | bench |
|---|---|---|---|
| input offset sigma | schematic | slow_hot, gain_low | benches/offset.sp, 40 mismatch samples |
| bandwidth | klayout-pex 0.11.1, 2.5D engine, RC mode | slow_hot, gain_low | benches/ac.sp |
| gain | klayout-pex 0.11.1, 2.5D engine, RC mode | gain_low | benches/ac.sp |

The offset samples are drawn with seeds 1 to 40 from the kit's mismatch sections, as the sign-off draws them. The bench prints vos_mv, the signed input offset of one sample, and the study takes the sample standard deviation of the 40 values. Each point gets its own folder under build/frontier, named from its counts and tail as q1_8-q2_4-q3_4-tail_4ma, which holds the Rc search, the record and schematic under cells/, the layout, the extraction under build/pex/ and one run folder a sample. klayout-pex replaces each cap_cmim by its typical value, so the extracted figures do not follow the capacitor corners.

## Running the study

`python3 -m cedar_peak frontier` measures every point and then writes cells/frontier.csv, doc/frontier.svg and the table below, which it puts between the two marker comments of this document. `python3 -m cedar_peak frontier --plot` redraws the plot and the table from cells/frontier.csv without simulating. The csv holds one row a point in the order of the table, and its first line says which command wrote it.

The runs share a pool of four workers, each of which starts one ngspice or klayout-pex process at a time, and every ngspice run has its own folder and one thread. The run of this study drew its layouts one at a time, because the kit's PCell library wrote its preprocessed modules under fixed names in the shared temporary folder. Each PCell run of `cedar-peak layout` now has a temporary folder of its own. The command first checks the kit, klayout-pex, the specification, both benches and the markers of this document. A point that fails to size, lay out, extract or simulate stops the command with one line that names the point, and nothing is written then.

Two Q2 a side at eight Q1 and four Q3 were left out of the first grid, and two Q1 a side out of the second. The layout generator stops on those records with "XQ2n1 has no room for a cut on its terminal b" and "XQ1n1 has no room for a cut on its terminal b". Both stand as listed misses in tests/test_layout.py. The generator also draws only Nx=1, so the second run maps the count of Q1 and not its Nx.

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

With the loop closed, the offset no longer falls with the count of Q1. Fewer Q1 give a larger uncorrected offset, but also a larger Rc at the same gain and so a larger loop gain, and the loop's own devices set most of the residual. The table is generated by the command from cells/frontier.csv, with the loop gain at gain_low from the ac bench's second sweep on the klayout-pex netlist.

<!-- frontier table, written by cedar-peak frontier from cells/frontier.csv -->
| Q1 | Q2 | Q3 | tail (mA) | follower (mA) | Rc (ohm) | offset sigma at slow_hot (mV) | offset sigma at gain_low (mV) | bandwidth at slow_hot (GHz) | bandwidth at gain_low (GHz) | gain at gain_low (dB) | loop gain at gain_low | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 4 | 4 | 4 | 2 | 146 | 0.59 | 0.76 | 20.53 | 21.40 | 12.61 | 3.76 | none |
| 6 | 4 | 4 | 4 | 2 | 129 | 0.66 | 0.82 | 18.39 | 18.84 | 12.72 | 3.30 | none |
| 8 | 4 | 4 | 4 | 2 | 120 | 0.66 | 0.82 | 16.37 | 16.55 | 12.74 | 3.05 | bandwidth |

Every bandwidth and gain of this table was measured on a netlist extracted by klayout-pex 0.11.1.
<!-- end of the frontier table -->

![Offset sigma at slow_hot against bandwidth at slow_hot, with the loop](frontier.svg)

The plot sets the offset sigma at slow_hot against the klayout-pex bandwidth at slow_hot, with the offset row, the 1.7 mV the design aims at and the bandwidth row drawn as lines. The csv, the table and the plot were made by `python3 -m cedar_peak frontier` on the working tree that became commit 07f84b6, which measured the three points in 1006 s of wall time, while a sign-off run shared the cores.

The sizing now takes, among the points that meet the gain and bandwidth rows, the widest whose offset at the worse of slow_hot and gain_low is within the 1.7 mV aim, and the least offset only where none is within it. Four Q1 a side is both the widest point and the one with the least residual, 0.59 mV at slow_hot and 0.76 mV at gain_low on the schematic, with a loop gain of 3.76 at gain_low. Six Q1 a side meet the bandwidth row by 0.39 GHz at slow_hot, and eight miss it.
