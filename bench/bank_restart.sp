* celgm_bank alone: the eight sinks settling after run rises, VP on MP1's diode throughout
.include ../spice/celgm_bank.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY, POWER-DOWN RELEASED AT 100 NS
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss pwl(0 0 100n 0 101n {vdd})
Vrun_n run_n vss pwl(0 {vdd} 100n {vdd} 101n 0)

* VP FROM MP1 AS A DIODE, EIGHT 10/4 UM FINGERS AS THE FEED
Xmp1 vp vp vdd vdd sg13_lv_pmos w=10u l=4u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icore vp vss 20u

* SINKS INTO 0.6 V, ONE AMMETER EACH
Vout out vss 0.6
Vam1 out s1 0
Vam2 out s2 0
Vam3 out s3 0
Vam4 out s4 0
Vam5 out s5 0
Vam6 out s6 0
Vam7 out s7 0
Vam8 out s8 0
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank

.control
tran 1n 5u 0 2n
linearize
let settle_us = 0
let final_ua = 1e6
foreach k 1 2 3 4 5 6 7 8
  let sink = i(vam$k)
  let final = mean(sink[4500,4999])
  let outside = abs(sink/final - 1) gt 0.05
  let last_us = 1e6*vecmax(outside*time) - 0.101
  * A dead output reads as never settled, and not as settled from the start
  if final < 10e-6
    let last_us = 1e6*time[4999]
  end
  if last_us > settle_us
    let settle_us = last_us
  end
  if 1e6*final < final_ua
    let final_ua = 1e6*final
  end
end
print final_ua
print settle_us
.endc
.end
