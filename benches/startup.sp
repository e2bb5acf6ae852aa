* startup: the offset loop settling as ibias rises from zero, 50 ohm a side, identical-stage load

xdut inp inn outp outn ibias vcc vee pcf_stage
xload outp outn loadp loadn ibias_load vcc_load vee pcf_stage
cloadp loadp vee 20f
cloadn loadn vee 20f

vee vee 0 0
vcc vcc 0 {vdd}
vcc_load vcc_load 0 {vdd}

* Both references rise from zero over 2 us, as when the bias block starts. The run starts from the operating
* point with no current into either ibias, with the supplies already up.
iref vcc ibias pwl(0 0 1u 0 3u 100u)
iref_load vcc_load ibias_load pwl(0 0 1u 0 3u 100u)

* The input follows the stage's own output common mode, as in a cascade of identical stages.
bcommon common 0 v=(v(outp)+v(outn))/2
rsourcep common inp 50
rsourcen common inn 50

* With trapezoidal integration at the default tolerance, and at some samples even at a tolerance of 1e-4, the run
* stops with a timestep too small as the sources turn on, so it integrates by gear at 1e-4.
.options method=gear reltol=1e-4

.control
tran 10n 100u 0 50n
let output = v(outp) - v(outn)
meas tran final avg output from=90u to=100u
meas tran largest max output from=3u to=100u
meas tran least min output from=3u to=100u
let away = abs(output - final)
meas tran away_most max away from=0 to=100u
* An output that never leaves 0.5 mV of its final value has settled from the start.
if away_most < 0.5m
  let settle_us = 0
else
  meas tran settled when away=0.5m cross=last
  let settle_us = settled * 1e6
end
let final_mv = 1000 * final
let excursion_mv = 1000 * (largest - least)
echo "final_mv = $&final_mv"
echo "settle_us = $&settle_us"
echo "excursion_mv = $&excursion_mv"
.endc
.end
