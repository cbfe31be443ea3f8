* celgm gm*R: the client transconductor on tail_i1 and the tester's codes 7, 8 and 9 at 0.8 V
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
.param vdd=1.2 vtesti=0.8 client_step=2m
.options method=gear reltol=1e-5 abstol=1e-13

* SUPPLY, 0 TO VDD IN 10 US THROUGH 1 OHM
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vss vss 0 0

* MODULATOR INPUT COMMON MODE, UP WITH THE SUPPLY
Vcmi vcmi vss dc 0.9 pwl(0 0 10u 0.9)

* CONTROLS THROUGH 1 KOHM, 2 NS EDGES
Vpd pd_drive vss 0
Rpd pd_drive pd 1k
Vtsel3 tsel3_drive vss pwl(0 0 28u 0 28.002u {vdd} 46.1u {vdd} 46.102u 0)
Rtsel3 tsel3_drive tsel3 1k
Vtsel2 tsel2_drive vss pwl(0 0 12u 0 12.002u {vdd} 28u {vdd} 28.002u 0)
Rtsel2 tsel2_drive tsel2 1k
Vtsel1 tsel1_drive vss pwl(0 0 12u 0 12.002u {vdd} 28u {vdd} 28.002u 0)
Rtsel1 tsel1_drive tsel1 1k
Vtsel0 tsel0_drive vss pwl(0 0 12u 0 12.002u {vdd} 28u {vdd} 28.002u 0 38u 0 38.002u {vdd} 46.1u {vdd} 46.102u 0)
Rtsel0 tsel0_drive tsel0 1k

Xdut vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q celgm

.include resistor.inc

.nodeset v(xdut.vp)={vdd-0.5} v(xdut.a)=0.45 v(xdut.b)=0.45 v(xdut.xbank.nr)=0.27 v(xdut.xbank.vnb)=0.27 v(xdut.xbank.vc)=0.42
.control
set wr_singlescale
set wr_vecnames

* The client's small-signal gm in code 0, beside the step's. The whole IP's .op falls to the
* unpowered state at some corners, so the figures below come from the transient.
op
let tail = i(vam_tail_i1)
ac lin 1 1k 1k
let gm_ac = real(i(vclient_da) - i(vclient_db))
let tail = op1.tail
wrdata gmr_ac.txt gm_ac tail

* The client's gm comes from its +-1 mV gate step in codes 7 and 8.
save xdut.da xdut.db xdut.s7 xdut.a xdut.b tail_i1 client_ga client_gb r0 vam_testi#branch vclient_da#branch vclient_db#branch vam_tail_i1#branch vam_tail_i2#branch vam_tail_q1#branch vam_tail_q2#branch vam_dac_i#branch vam_dac_q#branch
tran 10n 48.2u 0 100n
let i_testi = i(vam_testi)
let i_tail_i1 = i(vam_tail_i1)
let i_tail_i2 = i(vam_tail_i2)
let i_tail_q1 = i(vam_tail_q1)
let i_tail_q2 = i(vam_tail_q2)
let i_dac_i = i(vam_dac_i)
let i_dac_q = i(vam_dac_q)
let v_drain_a = v(xdut.da)
let v_drain_b = v(xdut.db)
let v_tail = v(xdut.s7)
let v_ab = v(xdut.a) - v(xdut.b)
let v_client_in = v(client_ga) - v(client_gb)
let i_client_out = i(vclient_da) - i(vclient_db)
let v_client_tail = v(tail_i1)
let r_ohm = v(r0) / 20u
wrdata gmr.txt i_testi i_tail_i1 i_tail_i2 i_tail_q1 i_tail_q2 i_dac_i i_dac_q v_drain_a v_drain_b v_tail v_ab v_client_in i_client_out v_client_tail r_ohm
.endc
