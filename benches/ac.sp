* ac: differential gain, -3 dB frequency and peaking of the stage, 50 ohm a side, identical-stage load

xdut inp inn outp outn ibias vcc vee pcf_stage
xload outp outn loadp loadn ibias_load vcc_load vee pcf_stage
cloadp loadp vee 20f
cloadn loadn vee 20f

vee vee 0 0
vcc vcc 0 {vdd}
vcc_load vcc_load 0 {vdd}
iref vcc ibias 100u
iref_load vcc_load ibias_load 100u

* The input follows the stage's own output common mode, as in a cascade of identical stages.
bcommon common 0 v=(v(outp)+v(outn))/2
vsignalp common sourcep dc 0 ac 0.5
vsignaln common sourcen dc 0 ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

.control
ac dec 50 10e6 200e9
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=100e6
meas ac gain_peak max gain from=100e6 to=200e9
let target = gain_db - 3
meas ac bw_hz when gain=target fall=1 from=100e6
let bw_ghz = bw_hz / 1e9
let peaking_db = gain_peak - gain_db
if peaking_db < 0
  let peaking_db = 0
end
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* offset loop: its high-pass corner and any peaking of the closed loop below 100 MHz
ac dec 20 1 200e6
let low = db(v(outp) - v(outn))
meas ac low_top find low at=100e6
meas ac low_dc find low at=1
meas ac low_least min low from=1 to=100e6
meas ac low_peak max low from=1 to=100e6
let loop_peaking_db = low_peak - low_top
if loop_peaking_db < 0
  let loop_peaking_db = 0
end
echo "loop_peaking_db = $&loop_peaking_db"
let loop_gain = 10^((low_top - low_dc) / 20) - 1
echo "loop_gain = $&loop_gain"
let low_target = low_top - 3
* A response that stays within 3 dB down to 1 Hz has its corner under the sweep, printed as 0.
if low_least > low_target
  let hp_mhz = 0
else
  meas ac hp_hz when low=low_target cross=last
  let hp_mhz = hp_hz / 1e6
end
echo "hp_mhz = $&hp_mhz"
.endc
.end
