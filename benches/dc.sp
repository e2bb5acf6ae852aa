* dc: supply current, V_CE window and MOS stress of the stage, input at its own output common mode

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
rsourcep common inp 50
rsourcen common inn 50

.control
op
* iref draws from the same source, so this already holds the 100 uA into ibias.
let idd_ma = -i(vcc) * 1000
let vce = vector(21)
let vce[0] = v(xdut.c1p) - v(xdut.tail)
let vce[1] = v(xdut.c1n) - v(xdut.tail)
let vce[2] = v(xdut.c2p) - v(xdut.c1p)
let vce[3] = v(xdut.c2n) - v(xdut.c1n)
let vce[4] = v(vcc) - v(outn)
let vce[5] = v(vcc) - v(outp)
let vce[6] = v(xdut.tail) - v(xdut.taild)
let vce[7] = v(xdut.sinkp) - v(xdut.sinkdp)
let vce[8] = v(xdut.sinkn) - v(xdut.sinkdn)
let vce[9] = v(xdut.vcasd) - v(xdut.tail)
let vce[10] = v(xdut.vbd)
let vce[11] = v(xdut.eap) - v(xdut.eae)
let vce[12] = v(xdut.ean) - v(xdut.eae)
let vce[13] = v(xdut.eae) - v(xdut.ead)
let vce[14] = v(xdut.fcp) - v(xdut.fop)
let vce[15] = v(xdut.fcn) - v(xdut.fon)
let vce[16] = v(xdut.fsp) - v(xdut.fsdp)
let vce[17] = v(xdut.fsn) - v(xdut.fsdn)
let vce[18] = v(xdut.c1p) - v(xdut.ce)
let vce[19] = v(xdut.c1n) - v(xdut.ce)
let vce[20] = v(xdut.ce) - v(xdut.ced)
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
let mos = vector(15)
let mos[0] = abs(v(ibias))
let mos[1] = abs(v(xdut.taild))
let mos[2] = abs(v(ibias) - v(xdut.taild))
let mos[3] = abs(v(xdut.sinkdp))
let mos[4] = abs(v(ibias) - v(xdut.sinkdp))
let mos[5] = abs(v(xdut.sinkdn))
let mos[6] = abs(v(ibias) - v(xdut.sinkdn))
let mos[7] = abs(v(xdut.ead))
let mos[8] = abs(v(ibias) - v(xdut.ead))
let mos[9] = abs(v(xdut.fsdp))
let mos[10] = abs(v(ibias) - v(xdut.fsdp))
let mos[11] = abs(v(xdut.fsdn))
let mos[12] = abs(v(ibias) - v(xdut.fsdn))
let mos[13] = abs(v(xdut.ced))
let mos[14] = abs(v(ibias) - v(xdut.ced))
let mos_v_max_v = vecmax(mos)
echo "idd_ma = $&idd_ma"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
echo "mos_v_max_v = $&mos_v_max_v"
print vce mos v(outp) v(outn) v(xdut.tail) v(xdut.vcas) v(xdut.vb)

* standby: no current into ibias, as before the reference starts. A sweep of the reference down to zero reaches
* that point from the biased one, because an operating point from scratch with the loop's sources all off failed
* at some corners.
dc iref 100u 0 -5u
let last = length(v(ibias)) - 1
let standby = vector(15)
let standby[0] = abs((v(ibias))[last])
let standby[1] = abs((v(xdut.taild))[last])
let standby[2] = abs((v(ibias) - v(xdut.taild))[last])
let standby[3] = abs((v(xdut.sinkdp))[last])
let standby[4] = abs((v(ibias) - v(xdut.sinkdp))[last])
let standby[5] = abs((v(xdut.sinkdn))[last])
let standby[6] = abs((v(ibias) - v(xdut.sinkdn))[last])
let standby[7] = abs((v(xdut.ead))[last])
let standby[8] = abs((v(ibias) - v(xdut.ead))[last])
let standby[9] = abs((v(xdut.fsdp))[last])
let standby[10] = abs((v(ibias) - v(xdut.fsdp))[last])
let standby[11] = abs((v(xdut.fsdn))[last])
let standby[12] = abs((v(ibias) - v(xdut.fsdn))[last])
let standby[13] = abs((v(xdut.ced))[last])
let standby[14] = abs((v(ibias) - v(xdut.ced))[last])
let standby_mos_v_max_v = vecmax(standby)
echo "standby_mos_v_max_v = $&standby_mos_v_max_v"
.endc
.end
