* celgm drain-B follower loop with the replica pair, broken at its output by a Tian probe
.include ../spice/celgm_follow.spice
.param vdd=1.2

* SUPPLY AND CONTROLS
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}

* LEVEL DIODE ON ITS RESISTOR BIAS, AS IN THE TEST BLOCK
Xbiasr1 vdd biasmid vss rhigh w=0.5u l=20u
Xbiasr2 biasmid lev vss rhigh w=0.5u l=20u
Xlevel lev lev vss vss sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* REPLICA PAIR, DRAIN A AT TESTI THROUGH THE TESTER'S 1 KOHM
Vgate gate vss 0.9
Itail tail vss 20u
Xpaira_1 da gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_2 da gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_3 da gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_4 da gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_5 da gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_1 db gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_2 db gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_3 db gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_4 db gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_5 db gate tail vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vtester tester vss 0.8
Rtester tester testi 1k
Cpad testi vss 20p
Rswitch testi da 300
Cdrain db vss 20f   ; wire and the off switches on drain B

* FOLLOWER, OUTPUT ON OUTN
Xdut vdd vss da db outn lev run celgm_follow

* TIAN PROBE: SERIES SOURCE FROM OUTN TO DB, CURRENT INTO OUTN
Vprobe db outn dc 0 ac 0
Iprobe vss outn dc 0 ac 0

.control
op
let source = i(vprobe)
alter vprobe acmag=1
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let v1 = ac1.v(db)
let i2 = ac2.i(vprobe)
let re_v1 = real(v1)
let im_v1 = imag(v1)
let re_i2 = real(i2)
let im_i2 = imag(i2)
let i_tail_i1 = re_v1*0 - op1.source
set wr_singlescale
set wr_vecnames
wrdata loop.txt re_v1 im_v1 re_i2 im_i2 i_tail_i1
.endc
