* celgm_test waking into code 7: TESTI's settling with the schematic servo, follower and bank
.include ../spice/celgm_test.spice
.include ../spice/celgm_servo.spice
.include ../spice/celgm_follow.spice
.include ../spice/celgm_bank.spice
.include loads.inc
.param vdd=1.2 vtesti=0.8 client_step=0
.options method=gear reltol=1e-5 abstol=1e-13

* SUPPLY
Vsupply vdd 0 {vdd}
Vss vss 0 0

* MODULATOR INPUT COMMON MODE, UP WITH THE LOADS
Vcmi vcmi vss dc 0.9 pwl(0 0 10u 0.9)

* VP FROM MP1 AS A DIODE, EIGHT 10/4 UM FINGERS AS IN CELGM_CORE
Xmp1_1 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_2 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_3 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_4 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_5 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_6 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_7 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_8 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icore vp vss 20u

* CONTROLS: CODE 0, CODE 7 FROM 12 US, CODE 0 AGAIN FROM 26 US
* Codes 0 and 7 differ in rep, dump_n and active alone. Every pin switch stays on and every
* other test switch off.
Vrun run vss {vdd}
Vrun_n run_n vss 0
Vpin pin vss {vdd}
Vpin_n pin_n vss 0
Vtst tst vss 0
Vtst_n tst_n vss {vdd}
Vrep rep vss pwl(0 0 12u 0 12.002u {vdd} 26u {vdd} 26.002u 0)
Vrep_n rep_n vss pwl(0 {vdd} 12u {vdd} 12.002u 0 26u 0 26.002u {vdd})
Vdump_n dump_n vss pwl(0 0 12u 0 12.002u {vdd} 26u {vdd} 26.002u 0)
Vfwd fwd vss {vdd}
Vfwd_n fwd_n vss 0
Vrev rev vss 0
Vrev_n rev_n vss {vdd}
Vref ref vss 0
Vref_n ref_n vss {vdd}
Vstep step vss {vdd}
Vstep_n step_n vss 0
Vactive active vss pwl(0 0 12u 0 12.002u {vdd} 26u {vdd} 26.002u 0)
Vactive_n active_n vss pwl(0 {vdd} 12u {vdd} 12.002u 0 26u 0 26.002u {vdd})

Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
Xtest vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run_n
+ pin pin pin pin pin pin pin_n pin_n pin_n pin_n pin_n pin_n tst tst tst tst tst tst tst_n tst_n tst_n tst_n tst_n tst_n
+ rep rep_n dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n
+ da db lev target vgt keep keep_n celgm_test
Xfollow vdd vss da db db lev keep celgm_follow
Xservo vdd vss lev s7 target vgt keep_n celgm_servo

* The wake is read as the gmr bench reads it: the final current is the mean from 12 to 14 us
* after the code change, and the wake lasts until the last time TESTI lies outside 0.01% of it.
* The band is cut to zero from 26 us, where code 0 returns.
.control
save vam_testi#branch run active keep xtest.late
tran 10n 30u 0 100n
let testi_ua = 1e6*i(vam_testi)
meas tran i7_ua avg testi_ua from=24u to=26u
let band = abs(testi_ua/i7_ua - 1)*(time lt 26u)
meas tran wake_s trig at=12u targ band val=1e-4 cross=last
let wake_us = 1e6*wake_s
print i7_ua
print wake_us

* LOGIC DELAYS
* late after keep on waking, and keep after active on idling, at half the supply
let half = v(run)[0]/2
meas tran late_s trig v(keep) val=$&half rise=1 targ v(xtest.late) val=$&half rise=1
meas tran linger_s trig v(active) val=$&half fall=1 targ v(keep) val=$&half fall=1
let late_us = 1e6*late_s
let linger_us = 1e6*linger_s
print late_us
print linger_us
.endc
.end
