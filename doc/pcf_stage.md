# pcf_stage and cdp_stage

## Design

pcf_stage is the PCF cascode differential pair of "A wideband amplifier topology based on positive capacitive feedback" (Section 2, Fig. 1) on IHP SG13G2. Each half has an input pair Q1, a common-base cascode Q2 whose emitter is the low-impedance node of the transimpedance stage, a collector load Rc, an emitter follower Q3, and a cap_cmim C from the Q3 emitter back to the Q2 emitter of the same half. cdp_stage is the same cell without C.

Nets are named by the half whose Q1 base they follow. The half driven by inp has the nets c1p (Q1 collectors and Q2 emitters) and c2p (Q2 collectors, Rc and the Q3 bases), and its follower drives outn.

| part | devices | nets |
|---|---|---|
| input pair Q1 | npn13G2, eight a side | inp, inn, c1p, c1n, tail |
| cascode Q2 | npn13G2, four a side, bases on vcas | c1p, c1n, c2p, c2n |
| load Rc | rppd, 139 ohm | vcc, c2p, c2n |
| follower Q3 | npn13G2, four a side | c2p, c2n, outn, outp |
| feedback C | cap_cmim, 16 fF, pcf_stage only | outn to c1p, outp to c1n |
| follower sink | rppd of 425 ohm, two npn13G2 cascodes, two sg13_lv_nmos | outn, sinkp, sinkdp and the same on the n side |
| tail source | four npn13G2 cascodes, four sg13_lv_nmos | tail, taild |
| mirror reference | one sg13_lv_nmos, diode connected | ibias |
| cascode base reference | rppd from vcc, rppd and a diode-connected npn13G2 to vee, cap_cmim bypass | vb, vbd |
| Vcas network | rppd from vcc, rppd and a diode-connected npn13G2 into the tail, cap_cmim bypass | vcas, vcasd |

The values come from cells/pcf_stage.json, which `cedar-peak size --source 50` writes. The figures in this table are rounded from the record.

## Bias

The tail carries 4 mA and each follower 2 mA, set by sg13_lv_nmos mirrors from the 100 uA into ibias. Each mirror output sits under an npn13G2 cascode whose base is vb. vb is one V_BE and the drop across an rppd above vee, fed with about 200 uA from vcc, so the source drains sit near that drop at every temperature and stay under 1.32 V with or without current into ibias. A follower sink also has an rppd in series above its cascode, which takes part of the drop from the output so that the cascode stays under 1.4 V at 3.465 V.

Vcas is referenced to the tail. About 80 uA flows from vcc through an rppd into vcas, and on through a second rppd and a diode-connected npn13G2 into the tail, so V_CE1 is close to the drop across the second rppd, about 0.5 V to 0.7 V over the corners.

## Sizing

`cedar-peak size` writes a first sizing from the design review's starting point. The currents follow the 8.0 mA core budget. Q1 takes eight instances a side and Q3 four, from the review's frontier, and Q2 one instance for each 0.5 mA. Rc gives 13 dB of gm·Rc at 125 C after an allowance for the source, the follower and the load. C is fixed at 16 fF in this first sizing, chosen from the runs in the table below. The sizing procedure of the architecture, which closes gain, bandwidth and offset and picks C from the peaking, is not built yet and stands in signoff/pending.

The feedback capacitance was set by hand in the sizing code and the cell rebuilt for each value. Each figure is the worst over the five corners from `signoff run signoff/pcf_stage.toml --only pex,spec` on the extracted netlist, at commit a6fa57c with only FEEDBACK_FF changed.

| C | least bandwidth | largest peaking |
|---|---|---|
| 11 fF | 18.6 GHz at gain_low | 0.008 dB at peak_high |
| 16 fF | 19.3 GHz at gain_low | 0.24 dB at peak_high |
| 20 fF | 19.7 GHz at gain_low | 0.88 dB at peak_high |

16 fF is the largest of these that keeps the peaking at peak_high well under the 0.8 dB the sizing procedure will allow. C buys about 4% of bandwidth here, as the architecture expects.

## Layout

`cedar-peak layout` writes build/gds/NAME.gds. KLayout instantiates the SG13_dev PCells for the record's sizes, and a gdstk generator places them in rows that are mirror images about the vertical axis, with Q1 and Q3 in common centroids and a dummy at each end of each row. A contacted ptap guard ring on vee surrounds the cell. The ports and the nets that the benches read are labelled on metal in the top cell.

Each signal net stays in the one routing gap between the rows that it joins, and none uses a side spine. Q2 sits under the Q3 of its half, Rc and C sit at the ends of the Q2 row, and tail runs on Metal3 over the Q1 emitters. The first layout routed every net through channels and side spines, and the wiring on c2p and c2n alone cost 4.5 GHz at slow_hot. The routing attempts below were each run with `signoff run signoff/pcf_stage.toml --only drc,lvs,pex,spec` at C of 11 fF, and the capacitance is the sum of the extracted wiring on the net.

| attempt | commit | change | bandwidth at slow_hot | c2p | c1p |
|---|---|---|---|---|---|
| 0 | 86631f6 | channels and side spines | 14.8 GHz | 44.6 fF | 64.9 fF |
| 1 | not committed alone | each net in one gap, Q2 under Q3, Rc and C beside Q2 | 17.9 GHz | 10.7 fF | 27.8 fF |
| 2 | 7f2c989 | tail over the Q1 emitters, vcc and vee spines on both sides | 18.3 GHz | 10.7 fF | 24.8 fF |
| 3 | af1468d | quarter-row centroid blocks for Q1, out spines from the C terminal, 2.5 um signal clearance | 18.5 GHz | 10.6 fF | 24.9 fF |
| 4 | 68e7ec3 | emitters leave clear of the collector vertical | 18.6 GHz | 10.6 fF | 24.9 fF |

## Benches

| bench | figure | method |
|---|---|---|
| dc | idd_ma | current from the stage's own vcc source, which also feeds its ibias |
| dc | vce_max_v, vce_min_v | V_CE of every npn13G2 but the dummies, from labelled nets, input at the stage's own output common mode |
| dc | mos_v_max_v | largest \|V_DS\|, \|V_GS\| or \|V_GD\| of the sg13_lv_nmos sources and the mirror |
| dc | standby_mos_v_max_v | the same at a second operating point with no current into ibias |
| ac | gain_db, bw_ghz, peaking_db | .ac from 10 MHz to 200 GHz at 50 points a decade, 50 ohm a side, identical-stage load with 20 fF a side |
| model | bw_error_pct, peaking_error_pct | `cedar-peak predict` on the extracted netlist, the model of doc/model.md against the ac bench's circuit |

The load stage has its own supply and ibias. The input common mode follows the stage's own output common mode through a behavioural source in the bench.

## Results

The table gives the worst figure at each corner on the extracted netlist. Where a row holds at three supplies, the worst supply is named. It was written by `python3 tools/corner_table.py build/signoff/pcf_stage/spec/values.csv` after `make all` and `signoff run signoff/pcf_stage.toml` at commit 71d1e8d, which ended SIGNOFF OPEN with drc, lvs, pex and rebuilt passing for both cells.

| figure | unit | tt | slow_hot | fast_cold | gain_low | peak_high |
|---|---|---|---|---|---|---|
| gain | dB | 17.3 | 15.4 | 18.8 | 13.9 | 20.3 |
| bandwidth | GHz | 25.9 | 19.4 | 32.8 | 19.3 | 32.8 |
| peaking | dB | 0.0055 | 0.00302 | 0.00808 | 0.0025 | 0.237 |
| supply current | mA | 8 | 7.69 | 8.2 | 7.8 | 8.14 |
| least V_CE | V | 0.604 at 3.135 V | 0.513 at 3.135 V | 0.645 at 3.135 V | 0.5 at 3.135 V | 0.67 at 3.135 V |
| largest V_CE | V | 1.11 at 3.465 V | 1.29 at 3.465 V | 1.14 at 3.465 V | 1.31 at 3.465 V | 1.18 at 3.465 V |
| MOS stress | V | 0.53 at 3.135 V | 0.579 at 3.135 V | 0.487 at 3.135 V | 0.579 at 3.135 V | 0.487 at 3.135 V |
| MOS stress, ibias at zero | V | 0.804 at 3.465 V | 0.815 at 3.465 V | 0.766 at 3.465 V | 0.825 at 3.465 V | 0.759 at 3.465 V |

The model rows are met at every corner, with the figures in doc/model.md. The offset, psrr, step, neighbour and bwx benches are not written yet, so those rows are not measured and stand in signoff/pending. The area stretch row is missed, with 26,034 um2 of bounding box against 20,000 um2.
