* celgm tail servo's loop in the whole IP at test code 9, broken at the servo's output by a Tian probe
.include ../build/spice/celgm_servo_open.spice
.include ../spice/celgm_core.spice
.include ../spice/celgm_ota.spice
.include ../spice/celgm_startup.spice
.include ../spice/celgm_bank.spice
.include ../spice/celgm_test.spice
.include ../spice/celgm_follow.spice
.include ../spice/celgm_servo.spice
.include ../build/spice/celgm_decode.spice
.include loads.inc
.param vdd=1.2 vtesti=0.8 client_step=0 code=9
* Straight to gmin stepping, because Newton alone does not converge from the zero start and trying it
* first doubled the time of each operating point, which each .ac below solves again.
.options method=gear noopiter

* SUPPLY THROUGH 1 OHM
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vss vss 0 0

* MODULATOR INPUT COMMON MODE
Vcmi vcmi vss 0.9

* CONTROLS THROUGH 1 KOHM
Vpd pd_drive vss 0
Rpd pd_drive pd 1k
Vtsel3 tsel3_drive vss {vdd*floor(code/8)}
Rtsel3 tsel3_drive tsel3 1k
Vtsel2 tsel2_drive vss {vdd*(floor(code/4) - 2*floor(code/8))}
Rtsel2 tsel2_drive tsel2 1k
Vtsel1 tsel1_drive vss {vdd*(floor(code/2) - 2*floor(code/4))}
Rtsel1 tsel1_drive tsel1 1k
Vtsel0 tsel0_drive vss {vdd*(code - 2*floor(code/2))}
Rtsel0 tsel0_drive tsel0 1k

Xdut vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q servo_out vgt celgm_servo_open

* Without the nodeset, gmin stepping found the unpowered state at slow, -40 C in code 7
.nodeset v(xdut.vp)={vdd-0.5} v(xdut.a)=0.45 v(xdut.b)=0.45 v(xdut.xbank.nr)=0.27 v(xdut.xbank.vnb)=0.27 v(xdut.xbank.vc)=0.42

* TIAN PROBE: SERIES SOURCE FROM THE SERVO'S OUTPUT TO VGT, CURRENT INTO THE OUTPUT
Vprobe vgt servo_out dc 0 ac 0
Iprobe vss servo_out dc 0 ac 0

.control
op
let source = i(vam_tail_i1)
let testi_ua = 1e6*i(vam_testi)
print testi_ua
alter vprobe acmag=1
ac dec 10 10k 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 10k 100meg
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
.end
