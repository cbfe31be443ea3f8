* celgm tail servo loop with the replica pair and the step string, broken at its output by a Tian probe
.include ../spice/celgm_servo.spice
.param vdd=1.2

* SUPPLY AND CONTROLS
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vactive_n active_n vss 0

* VP FROM MP1 AT THE CORE CURRENT
Icore vp vss 20u
Xmp1_1 vp vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_2 vp vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_3 vp vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_4 vp vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* AMPLIFIER BIAS
Xbiasr1 vdd biasmid vss rhigh w=0.5u l=20u
Xbiasr2 biasmid lev vss rhigh w=0.5u l=20u
Xlevel lev lev vss vss sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* FEED AS IN THE TEST BLOCK, AWAKE
Xcopy nf vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xnd nf nf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnm1 pg nf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnm2 pg nf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnm3 pg nf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpg1 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpg2 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpg3 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed1 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed2 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed3 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed4 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed5 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed6 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed7 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed8 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed9 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed10 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed11 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed12 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* STEP STRING, THE STEP SINK AT THE CORE CURRENT
Xrt1 vgt vgb vss rppd w=2u l=5u
Xrt2 vgt vgb vss rppd w=2u l=5u
Istep vgb vss 20u
Cstep vgb vss 60f   ; the step switch and the sink's drain

* REPLICA PAIR IN CODE 7, DRAIN A AT TESTI THROUGH THE TESTER'S 1 KOHM
Xpaira_1 da vgt s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_2 da vgt s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_3 da vgt s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_4 da vgt s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_5 da vgt s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_1 db vgb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_2 db vgb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_3 db vgb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_4 db vgb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_5 db vgb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Itail s7 vss 20u
Ctail s7 vss 60f   ; the tail sink's drain
Vtester tester vss 0.8
Rtester tester testi 1k
Cpad testi vss 20p
Rswitch testi da 300
Vdrain_b db vss 0.78   ; held by the follower

* TAIL TARGET
Xdiv1 da div1 vss rhigh w=0.5u l=35u
Xdiv2 div1 div2 vss rhigh w=0.5u l=35u
Xdiv3 div2 div3 vss rhigh w=0.5u l=35u
Xdiv4 div3 div4 vss rhigh w=0.5u l=35u
Xdiv5 div4 target vss rhigh w=0.5u l=35u
Xdiv6 target div6 vss rhigh w=0.5u l=35u
Xdiv7 div6 div7 vss rhigh w=0.5u l=35u
Xdiv8 div7 div8 vss rhigh w=0.5u l=35u
Xdiv9 div8 div9 vss rhigh w=0.5u l=35u
Xdiv10 div9 div10 vss rhigh w=0.5u l=35u
Xdiv11 div10 div11 vss rhigh w=0.5u l=35u
Xdiv12 div11 vss vss rhigh w=0.5u l=35u

* SERVO, OUTPUT ON OUTN
Xdut vdd vss lev s7 target outn active_n celgm_servo

* TIAN PROBE: SERIES SOURCE FROM OUTN TO VGT, CURRENT INTO OUTN
Vprobe vgt outn dc 0 ac 0
Iprobe vss outn dc 0 ac 0

.control
op
let source = i(vprobe)
alter vprobe acmag=1
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let v1 = ac1.v(vgt)
let i2 = ac2.i(vprobe)
let re_v1 = real(v1)
let im_v1 = imag(v1)
let re_i2 = real(i2)
let im_i2 = imag(i2)
let i_tail_i1 = re_v1*0 + op1.source
set wr_singlescale
set wr_vecnames
wrdata loop.txt re_v1 im_v1 re_i2 im_i2 i_tail_i1
.endc
