* celgm output current noise of tail_i1 on its next stage, read by a 1 V/A probe
.include ../spice/celgm.spice
.include ../spice/celgm_core.spice
.include ../spice/celgm_ota.spice
.include ../spice/celgm_startup.spice
.include ../spice/celgm_bank.spice
.include ../spice/celgm_test.spice
.include ../spice/celgm_follow.spice
.include ../spice/celgm_servo.spice
.include ../build/spice/celgm_decode.spice
.include loads.inc
.param vdd=1.2 vtesti=0.65 client_step=0
* The direct Newton iteration never converges from the node-set guess; gmin stepping does, at a quarter of the time
.options itl1=2000 noopiter

* SUPPLY THROUGH 1 OHM, CONTROLS THROUGH 1 KOHM
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vss vss 0 0
Vcmi vcmi vss dc 0.9 ac 1
Vpd pd_drive vss 0
Rpd pd_drive pd 1k
Vtsel3 tsel3_drive vss 0
Rtsel3 tsel3_drive tsel3 1k
Vtsel2 tsel2_drive vss 0
Rtsel2 tsel2_drive tsel2 1k
Vtsel1 tsel1_drive vss 0
Rtsel1 tsel1_drive tsel1 1k
Vtsel0 tsel0_drive vss 0
Rtsel0 tsel0_drive tsel0 1k

* OUTPUT UNDER TEST ON ITS NEXT STAGE, 1 V/A PROBE
Hprobe probe vss Vam_tail_i1 1

Xdut vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q celgm

* TRANSFER FROM VP, FOR THE SHARE OF THE CORE AND OTA
Iinject vss xdut.vp dc 0 ac 0

.nodeset v(xdut.vp)={vdd-0.67} v(xdut.a)=0.45 v(xdut.b)=0.45 v(xdut.xbank.nr)=0.27 v(xdut.xbank.vnb)=0.27 v(xdut.xbank.vc)=0.42
.control
op
let core_ua = 1e6*i(vam_tail_i1)
print core_ua
* Forty points a decade from 1 kHz put 1 MHz at index 120 and the band from 0.1 to 10 MHz at 80 to 160
noise v(probe) vcmi dec 40 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum

let noise_hz = frequency[120]
print noise_hz
let in_raw = onoise_spectrum[120]
let in_1mhz = in_raw*1e12
print in_1mhz
let band_low_hz = frequency[80]
let band_high_hz = frequency[160]
let band = onoise_spectrum[80,160]
let in_band_max = vecmax(band)*1e12
print band_low_hz band_high_hz in_band_max

* The share through VP is VP's own noise times the transfer from VP to the output.
* What remains is the bank's reference, feed, filter and sink.
noise v(xdut.vp) vcmi lin 3 0.5meg 1.5meg
setplot noise3
let vp_raw = onoise_spectrum[1]
alter vcmi acmag=0
alter iinject acmag=1
ac lin 1 1meg 1meg
let transfer = abs(i(vam_tail_i1)/v(xdut.vp))
let in_vp_share = 1e12*transfer*noise3.vp_raw
let in_bank_share = sqrt(noise1.in_1mhz^2 - in_vp_share^2)
print in_vp_share in_bank_share
.endc
