* rppd thermal noise against 4kT/R: one 2 um by 20 um resistor, short-circuit current
.param vdd=1.2
Vdrive drive 0 dc 0 ac 1
Xr drive node 0 rppd w=2u l=20u
Vam node 0 0
Hprobe probe 0 Vam 1
Btemp celsius 0 v=temper
.control
op
let kelvin = v(celsius) + 273.15
ac lin 1 1meg 1meg
let conductance = abs(i(vam))
noise v(probe) vdrive lin 3 0.5meg 1.5meg
setplot noise1
let in_raw = onoise_spectrum[1]
let expected = sqrt(4*1.380649e-23*op1.kelvin*ac1.conductance)
let in_pa = in_raw*1e12
let ratio = in_raw/expected
print in_pa ratio
.endc
