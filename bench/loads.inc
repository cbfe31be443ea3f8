* NEXT STAGES OF THE OUTPUTS
* tail outputs: a pair of replica units, gates at vcmi, drains at vdd, 200 fF of wire
Xla_tail_i1 vdd vcmi la_tail_i1 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlb_tail_i1 vdd vcmi la_tail_i1 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vam_tail_i1 la_tail_i1 tail_i1 0
Cwire_tail_i1 tail_i1 vss 200f
Xla_tail_i2 vdd vcmi la_tail_i2 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlb_tail_i2 vdd vcmi la_tail_i2 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vam_tail_i2 la_tail_i2 tail_i2 0
Cwire_tail_i2 tail_i2 vss 200f
Xla_tail_q1 vdd vcmi la_tail_q1 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlb_tail_q1 vdd vcmi la_tail_q1 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vam_tail_q1 la_tail_q1 tail_q1 0
Cwire_tail_q1 tail_q1 vss 200f
Xla_tail_q2 vdd vcmi la_tail_q2 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlb_tail_q2 vdd vcmi la_tail_q2 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vam_tail_q2 la_tail_q2 tail_q2 0
Cwire_tail_q2 tail_q2 vss 200f

* DAC outputs: the DAC's diode-connected PMOS reference, 200 fF of wire
Xld_dac_i ld_dac_i ld_dac_i vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vam_dac_i ld_dac_i dac_i 0
Cwire_dac_i dac_i vss 200f
Xld_dac_q ld_dac_q ld_dac_q vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vam_dac_q ld_dac_q dac_q 0
Cwire_dac_q dac_q vss 200f

* TESTER AT TESTI, UP WITH THE SUPPLY
Vtester tester vss dc {vtesti} pwl(0 0 10u {vtesti})
Rtester tester testi_pad 1k
Vam_testi testi_pad testi 0
Cpad testi vss 20p
