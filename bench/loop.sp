* celgm OTA loop around the core, broken at VP by a Tian probe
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

* SUPPLY THROUGH 1 OHM, CONTROLS THROUGH 1 KOHM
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

* BLOCKS AS IN CELGM, OTA OUTPUT ON VPO
Xdecode vdd vss pd tsel3 tsel2 tsel1 tsel0 run run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n celgm_decode
Xcore vdd vss vp a b run run_n celgm_core
Xota vdd vss b a vpo run run_n celgm_ota
Xstartup vdd vss vp a run run_n celgm_startup
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
Xtest vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n da db lev target vgt keep keep_n celgm_test
Xfollow vdd vss da db db lev keep celgm_follow
Xservo vdd vss lev s7 target vgt keep_n celgm_servo
Cw_vp vp vss 20f

* TIAN PROBE: SERIES SOURCE FROM VPO TO VP, CURRENT INTO VPO
Vprobe vp vpo dc 0 ac 0
Iprobe vss vpo dc 0 ac 0

* The bank has a state with its reference off, so its nodes are set too, lower as the supply and the thresholds rise
.nodeset v(vp)={vdd-0.67} v(vpo)={vdd-0.67} v(a)=0.45 v(b)=0.45 v(xbank.nr)={0.27+0.75*(1.32-vdd)} v(xbank.vnb)={0.27+0.75*(1.32-vdd)} v(xbank.vc)={0.42+0.75*(1.32-vdd)}
.control
alter vclient_a acmag=0
alter vclient_b acmag=0
op
let core = i(vam_tail_i1)
alter vprobe acmag=1
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let v1 = ac1.v(vp)
let i2 = ac2.i(vprobe)
let re_v1 = real(v1)
let im_v1 = imag(v1)
let re_i2 = real(i2)
let im_i2 = imag(i2)
let i_tail_i1 = re_v1*0 + op1.core
set wr_singlescale
set wr_vecnames
wrdata loop.txt re_v1 im_v1 re_i2 im_i2 i_tail_i1
.endc
