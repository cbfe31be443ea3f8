* celgm_startup alone: how long the injector takes to let go of A once VP has settled
.include ../spice/celgm_startup.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* RUNNING VP: MP1 AS A DIODE, EIGHT FINGERS AS IN CELGM_CORE
Xmp1 vp_running vp_running vdd vdd sg13_lv_pmos w=10u l=4u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icore vp_running vss 20u

* VP STEP
* VP sits at vdd, as after release with the core still off, and falls in 1 ns to the running
* value at 100 ns. The edge is far faster than the core's, so the figure is the block's own delay.
Vedge edge vss pwl(0 0 100n 0 101n 1)
Bvp vp vss v = v(vdd) + v(edge)*(v(vp_running) - v(vdd))

* A HELD AT 0.3 V
Va a vss 0.3
Xdut vdd vss vp a run run_n celgm_startup

.control
tran 0.05n 300n 0 0.1n
let inject_ua = 1e6*i(va)
meas tran inject_on_ua find inject_ua at=99n
* 1 uA is 5% of the 20 uA branch, the start-up rows' band
meas tran off_at when inject_ua=1 fall=1
let off_ns = 1e9*off_at - 101
print off_ns
.endc
.end
