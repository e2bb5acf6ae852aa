* loop: recovery of the offset loop from a perturbed operating point, 50 ohm a side, identical-stage load

xdut inp inn outp outn ibias vcc vee pcf_stage
xload outp outn loadp loadn ibias_load vcc_load vee pcf_stage
cloadp loadp vee 20f
cloadn loadn vee 20f

vee vee 0 0
vcc vcc 0 {vdd}
vcc_load vcc_load 0 {vdd}
iref vcc ibias 100u
iref_load vcc_load ibias_load 100u

* The input follows the stage's own output common mode, and a 2 mV differential step at 0.1 us moves the
* operating point, which the stage passes at once and the loop then pulls back.
bcommon common 0 v=(v(outp)+v(outn))/2
vstepp sourcep common pwl(0 0 100n 0 101n 1m)
vstepn sourcen common pwl(0 0 100n 0 101n -1m)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

.control
tran 5n 100u 0 50n
let output = v(outp) - v(outn)
meas tran before avg output from=50n to=100n
meas tran jump max output from=101n to=150n
meas tran final avg output from=90u to=100u
meas tran final_low min output from=90u to=100u
meas tran final_high max output from=90u to=100u
meas tran least min output from=101n to=100u
let recovered = jump - final

* A loop that pulls back less than a tenth of the jump gives no ringing worth reading, and one still moving
* at the end has not settled within the run.
if recovered < 0.1 * (jump - before)
  echo "Error: loop: the output fell back by only $&recovered V of its jump, so the loop does not act"
else
  let unsettled = (final_high - final_low) / recovered
  if unsettled > 0.01
    echo "Error: loop: the output still moves by $&unsettled of its recovery from 90 us to 100 us"
  else
    let ringing_pct = 100 * (final - least) / recovered
    if ringing_pct < 0
      let ringing_pct = 0
    end
    let loop_gain = (jump - before) / (final - before) - 1
    echo "ringing_pct = $&ringing_pct"
    echo "loop_gain = $&loop_gain"
  end
end
.endc
.end
