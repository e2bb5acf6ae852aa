* offset: input-referred offset, the differential output offset over the differential gain at 100 MHz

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

* The ac run keeps its operating point as the plot op1, so one operating point gives both the offset and the gain.
.options keepopinfo

.control
* gain at 100 MHz
ac lin 1 100e6 100e6
let response = (v(outp) - v(outn)) / (v(sourcep) - v(sourcen))
* The magnitude carries the sign of the real part, so an inverting stage refers its offset with the sign turned.
let gain = mag(response) * real(response) / abs(real(response))
let vos_mv = 1000 * (op1.v(outp) - op1.v(outn)) / gain
echo "vos_mv = $&vos_mv"
.endc
.end
