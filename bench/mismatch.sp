* celgm mismatch: tail_i1 against dac_q, and the client's gm*R, one mismatch sample a run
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
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.param vdd=1.2 vtesti=0.65 client_step=0
* Straight to gmin stepping, because the direct Newton iteration rarely converges here and costs the most time
.options method=gear reltol=1e-4 noopiter

* SUPPLY AND CONTROLS AT THEIR OPERATING LEVELS
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vss vss 0 0
Vcmi vcmi vss 0.9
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

Xdut vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q celgm

.include resistor.inc

.nodeset v(xdut.vp)={vdd-0.5} v(xdut.a)=0.45 v(xdut.b)=0.45 v(xdut.xbank.nr)=0.27 v(xdut.xbank.vnb)=0.27 v(xdut.xbank.vc)=0.42
.control
op
let r_ohm = v(r0) / 20u
let i_tail_i1 = i(vam_tail_i1)
let i_dac_q = i(vam_dac_q)
ac lin 1 1k 1k
let gm_s = real(i(vclient_da) - i(vclient_db))
let r_ohm = op1.r_ohm
let i_tail_i1 = op1.i_tail_i1
let i_dac_q = op1.i_dac_q
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt i_tail_i1 i_dac_q gm_s r_ohm
.endc
