* celgm_core alone: branch current at the VP where V(A) = V(B), VP swept with no amplifier
.include ../spice/celgm_core.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* VP IN PLACE OF THE OTA
Vvp vp vss 0.6

Xcore vdd vss vp a b run run_n celgm_core

* As VP rises the current falls, and V(A) - V(B) rises through zero once, at the operating point.
* It sinks back toward zero as both branches turn off near vdd, so only the first rising crossing
* is taken. A sweep with no crossing leaves the measures empty and the run fails.
.dc Vvp 0.1 1.0 0.5m
.meas dc vp_cross when v(a)=v(b) rise=1
.meas dc supply_ua find par('-1e6*i(vsupply)') when v(a)=v(b) rise=1
* Xmvp is off, so the supply feeds only MP1 and MP2, which carry equal currents where V(A) = V(B)
.meas dc core_ua param='supply_ua/2'
.end
