* celgm output current noise of tail_i1, held at its load voltage, read by a 1 V/A probe
.include ../spice/celgm.spice
.include ../spice/celgm_core.spice
.include ../spice/celgm_ota.spice
.include ../spice/celgm_startup.spice
.include ../spice/celgm_bank.spice
.include ../spice/celgm_test.spice
.include ../build/spice/celgm_decode.spice
.param vdd=1.2 vtail=0.5
.options itl1=2000

Vsupply vdd 0 {vdd}
Vss vss 0 0
Vpd pd vss 0
Vtsel3 tsel3 vss 0
Vtsel2 tsel2 vss 0
Vtsel1 tsel1 vss 0
Vtsel0 tsel0 vss 0
Vtester testi vss 0.65

* OUTPUT UNDER TEST HELD AT ITS LOAD VOLTAGE
Vhold hold vss dc {vtail} ac 1
Vam_tail_i1 hold tail_i1 0
Hprobe probe vss Vam_tail_i1 1

* OTHER OUTPUTS ON FIXED LOAD VOLTAGES
Vtail_i2 tail_i2 vss {vtail}
Vtail_q1 tail_q1 vss {vtail}
Vtail_q2 tail_q2 vss {vtail}
Vdac_i dac_i vss 0.47
Vdac_q dac_q vss 0.47

Xdut vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q celgm

* TRANSFER FROM VP, FOR THE SHARE OF THE CORE AND OTA
Iinject vss xdut.vp dc 0 ac 0

.nodeset v(xdut.vp)={vdd-0.67} v(xdut.a)=0.45 v(xdut.b)=0.45
.control
op
let core_ua = 1e6*i(vam_tail_i1)
print core_ua
noise v(probe) Vhold lin 3 0.5meg 1.5meg
setplot noise1

let in_raw = onoise_spectrum[1]
let in_1mhz = in_raw*1e12
print in_1mhz

* The share through VP is VP's own noise times the transfer from VP to the output.
* What remains is the bank's reference, feed, filter and sink.
noise v(xdut.vp) Vhold lin 3 0.5meg 1.5meg
setplot noise3
let vp_raw = onoise_spectrum[1]
alter iinject acmag=1
ac lin 1 1meg 1meg
let transfer = abs(i(vam_tail_i1)/v(xdut.vp))
let in_vp_share = 1e12*transfer*noise3.vp_raw
let in_bank_share = sqrt(noise1.in_1mhz^2 - in_vp_share^2)
print in_vp_share in_bank_share
.endc
