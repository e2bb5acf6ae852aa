* step: overshoot of the differential output for a 20 mV differential input step, 50 ohm a side, identical-stage load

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
vstepp sourcep common pwl(0 0 10p 0 12p 10m)
vstepn sourcen common pwl(0 0 10p 0 12p -10m)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

.control
tran 0.25p 300p 0 0.25p
let output = v(outp) - v(outn)
let initial = output[0]

* Self-heating of the npn13G2 (about 5 ns an instance in the kit's model) raises the output by a few
* percent of the step over tens of nanoseconds, so the final value is read after the ringing and before that.
meas tran final avg output from=250p to=300p
meas tran final_low min output from=250p to=300p
meas tran final_high max output from=250p to=300p
meas tran swing_high max output from=12p to=250p
meas tran swing_low min output from=12p to=250p
let step = final - initial

* A stage under unity gain is dead or miswired, and its overshoot would be read from numerical residue.
if abs(step) < 20m
  echo "Error: step: the output moved by $&step V, less than the 20 mV input step"
else
  let unsettled = (final_high - final_low) / abs(step)
  let past = vector(2)
  let past[0] = (swing_high - final) / step
  let past[1] = (swing_low - final) / step
  let overshoot_pct = 100 * vecmax(past)
  if overshoot_pct < 0
    let overshoot_pct = 0
  end
  if unsettled > 0.01
    echo "Error: step: the output still moves by $&unsettled of the step from 250 ps to 300 ps"
  else
    echo "overshoot_pct = $&overshoot_pct"
  end
end
.endc
.end
