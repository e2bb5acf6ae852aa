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
| feedback C | cap_cmim, 11 fF, pcf_stage only | outn to c1p, outp to c1n |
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

`cedar-peak size` writes a first sizing from the design review's starting point. The currents follow the 8.0 mA core budget. Q1 takes eight instances a side and Q3 four, from the review's frontier, and Q2 one instance for each 0.5 mA. Rc gives 13 dB of gm·Rc at 125 C after an allowance for the source, the follower and the load. C is fixed at 11 fF in this first sizing. The sizing procedure of the architecture, which closes gain, bandwidth and offset and picks C from the peaking, is not built yet and stands in signoff/pending.

## Layout

`cedar-peak layout` writes build/gds/NAME.gds. KLayout instantiates the SG13_dev PCells for the record's sizes, and a gdstk generator places them in rows that are mirror images about the vertical axis, with Q1 and Q3 in common centroids and a dummy at each end of each row. A contacted ptap guard ring on vee surrounds the cell. The ports and the nets that the benches read are labelled on metal in the top cell.

## Benches

| bench | figure | method |
|---|---|---|
| dc | idd_ma | current from the stage's own vcc source, which also feeds its ibias |
| dc | vce_max_v, vce_min_v | V_CE of every npn13G2 but the dummies, from labelled nets, input at the stage's own output common mode |
| dc | mos_v_max_v | largest \|V_DS\|, \|V_GS\| or \|V_GD\| of the sg13_lv_nmos sources and the mirror |
| dc | standby_mos_v_max_v | the same at a second operating point with no current into ibias |
| ac | gain_db, bw_ghz, peaking_db | .ac from 10 MHz to 200 GHz at 50 points a decade, 50 ohm a side, identical-stage load with 20 fF a side |

The load stage has its own supply and ibias. The input common mode follows the stage's own output common mode through a behavioural source in the bench.
