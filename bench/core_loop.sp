* celgm_core alone: its loop closed at VP by an ideal OTA, broken there by a Tian probe
.include ../spice/celgm_core.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* CORE, ITS SUPPLY THROUGH AN AMMETER
Vam_core vdd vdd_core 0
Xcore vdd_core vss vp a b run run_n celgm_core

* OTA STAND-IN
* The extracted OTA's small-signal values at typical, with no phase lag of its own: gm as
* ota_block reads it, the rest from .ac runs about the same point. The output conductance returns
* to a 1 F capacitor, so that it loads VP at AC and leaves the loop's DC balance untouched.
Gota vss vpo b a 45.3u
Rota vpo ota_return 930k
Cota_return ota_return vss 1
Cota_out vpo vss 90f
Cota_inp b vss 0.88p   ; seen on inp with inn held
Cota_inn a vss 1.24p   ; seen on inn with inp held, the tail gates included

* COPIES OF VP
* The other blocks' gates on VP: the bank's feed and cascode bias (ten 10/4 um fingers in
* saturation), the start-up's sense PMOS (8/2 um, in triode while running) and the test block's copy.
Xbank_copy bank_drain vp vdd vdd sg13_lv_pmos w=10u l=4u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vbank_drain bank_drain vss 0.4
Xsense_copy vdd vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtest_copy test_drain vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xtest_diode test_drain test_drain vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_vp vp vss 20f

* TIAN PROBE: SERIES SOURCE FROM VPO TO VP, CURRENT INTO VPO
Vprobe vp vpo dc 0 ac 0
Iprobe vss vpo dc 0 ac 0

* Without the start-up block the core also has its zero-current state, so the working point is set
.nodeset v(vp)={vdd-0.5} v(vpo)={vdd-0.5} v(a)=0.45 v(b)=0.45
.control
op
let branch = i(vam_core)/2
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
* Xmvp and the power-down ties are off, so the supply feeds MP1 and MP2 alone; the post script's
* running check reads their branch current under tail_i1's name
let i_tail_i1 = re_v1*0 + op1.branch
set wr_singlescale
set wr_vecnames
wrdata loop.txt re_v1 im_v1 re_i2 im_i2 i_tail_i1
.endc
.end
