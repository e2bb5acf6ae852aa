* psrr: least ratio of differential gain to supply-to-differential gain, 1 Hz to 1 GHz, ac on the stage's own vcc

xdut inp inn outp outn ibias vcc vee pcf_stage
xload outp outn loadp loadn ibias_load vcc_load vee pcf_stage
cloadp loadp vee 20f
cloadn loadn vee 20f

vee vee 0 0
vcc vcc 0 dc {vdd} ac 1
vcc_load vcc_load 0 {vdd}
iref vcc ibias 100u
iref_load vcc_load ibias_load 100u

* The input follows the stage's own output common mode, as in a cascade of identical stages.
bcommon common 0 v=(v(outp)+v(outn))/2
vsignalp common sourcep dc 0 ac 0
vsignaln common sourcen dc 0 ac 0 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

.control
* supply to differential output
ac dec 10 1 1e9
let supply = v(outp) - v(outn)
* Without mismatch the supply-to-differential gain is solver residue, about 1e-13 of the single-ended one.
* Below 1e-9 of it a point counts as that floor, and a run with no point above it fails.
let floor = 1e-9 * (mag(v(outp)) + mag(v(outn)))
let resolved = mag(supply) >= floor
let coupling = mag(supply) * resolved + floor * (1 - resolved)
set supply_plot = $curplot

* differential gain
alter vcc acmag = 0
alter vsignalp acmag = 0.5
alter vsignaln acmag = 0.5
ac dec 10 1 1e9
let ratio = db((v(outp) - v(outn)) / (v(sourcep) - v(sourcen))) - db({$supply_plot}.coupling)
let resolved_anywhere = vecmax({$supply_plot}.resolved)
if resolved_anywhere < 1
  echo "Error: psrr: the supply-to-differential gain is solver residue at every frequency, as in a run without mismatch"
else
  meas ac psrr_db min ratio
end
.endc
.end
