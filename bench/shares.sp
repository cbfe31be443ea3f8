* celgm supply current of each block, running and in power-down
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
.options method=gear reltol=1e-4

* SUPPLY, 0 TO VDD IN 10 US THROUGH 1 OHM
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vss vss 0 0

* MODULATOR INPUT COMMON MODE, UP WITH THE SUPPLY
Vcmi vcmi vss pwl(0 0 10u 0.9)

* CONTROLS THROUGH 1 KOHM, 2 NS EDGES
* Power-down is asserted at 31 us as in the top bench, so both decks share their windows.
Vpd pd_drive vss pwl(0 0 31u 0 31.002u {vdd})
Rpd pd_drive pd 1k
Vtsel3 tsel3_drive vss 0
Rtsel3 tsel3_drive tsel3 1k
Vtsel2 tsel2_drive vss 0
Rtsel2 tsel2_drive tsel2 1k
Vtsel1 tsel1_drive vss 0
Rtsel1 tsel1_drive tsel1 1k
Vtsel0 tsel0_drive vss 0
Rtsel0 tsel0_drive tsel0 1k

* BLOCK SUPPLY AMMETERS
Vam_core vdd vdd_core 0
Vam_ota vdd vdd_ota 0
Vam_startup vdd vdd_startup 0
Vam_bank vdd vdd_bank 0
Vam_test vdd vdd_test 0
Vam_decode vdd vdd_decode 0

* BLOCKS
* This wiring repeats the celgm subcircuit with the supplies split, so it must follow
* every change to spice/celgm.spice.
Xdecode vdd_decode vss pd tsel3 tsel2 tsel1 tsel0 run run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n celgm_decode
Xcore vdd_core vss vp a b run run_n celgm_core
Xota vdd_ota vss b a vp run run_n celgm_ota
Xstartup vdd_startup vss vp a run run_n celgm_startup
Xbank vdd_bank vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
Xtest vdd_test vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n da db lev target vgt keep keep_n celgm_test
Xfollow vdd_test vss da db db lev keep celgm_follow
Xservo vdd_test vss lev s7 target vgt keep_n celgm_servo
Cw_vp vp vss 20f
Cw_run run vss 10f
Cw_run_n run_n vss 10f

* Steps of at most 100 ns; the error control shortens them at every edge and settling time is interpolated
.tran 10n 48.2u 0 100n
.control
set wr_singlescale
set wr_vecnames
save vsupply#branch vam_core#branch vam_ota#branch vam_startup#branch vam_bank#branch vam_test#branch vam_decode#branch
run
let i_supply = -i(vsupply)
let i_core = i(vam_core)
let i_ota = i(vam_ota)
let i_startup = i(vam_startup)
let i_bank = i(vam_bank)
let i_test = i(vam_test)
let i_decode = i(vam_decode)
wrdata shares.txt i_supply i_core i_ota i_startup i_bank i_test i_decode
.endc
