.subckt celgm_follow vdd vss inp fb out lev run

* OFF
* The test block holds lev at vss while off. The amplifier's nodes are tied to vdd, so that no
* node floats and the full supply stands across the foot cut alone. A floating node here made
* the whole IP's .op fail when cold, and ties across the tail device leaked more.
Xmf foot run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short cut, a few mV at 5 uA
Xmoff gate run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; source off
Xd1off d1 run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum switches, no current when off
Xtailoff tail run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfootoff foot run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT PAIR
Xmin1 d1 fb tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; feedback on the diode side
Xmin2 gate inp tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MIRROR LOAD
Xml1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; carries the whole tail, so the pair never pins the gate low
Xml2 gate d1 vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* TAIL
Xmt tail lev foot vss sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; a quarter of the level diode, 5 uA

* SOURCE
* Four short fingers carry the 18 uA of drain B when slow and hot with 0.28 V across
* them at 1.08 V, and leave the gate above the input pair's tail.
Xms1 out gate vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xms2 out gate vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xms3 out gate vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xms4 out gate vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* COMPENSATION
Xcm out gate cap_cmim w=18u l=18u   ; Miller, 0.5 pF, crossover 7 to 15 MHz
.ends
