cmp_delay: comparator delay on the de-integration ramp (9.52 mV/us = 2.38 mV per 250 ns clock)
* INN = 1.1 V (SUM). A rising .dc sweep first finds the static trip point (COMP = VDDA/2); then INP
* starts 80 mV below it (the comparator fully decided low, its clamp engaged) and ramps up through it
* at 9.52 mV/us. delay_ns = time COMP crosses VDDA/2 minus time INP crosses the static trip point.
* idd_ua = the comparator's own VDDA current (its own source VDUT), averaged over the transient's
* last 10 us (ramp through the trip and after), never from an operating point.
* COMP drives 5 fF, a flop input and its wire.
.param vdd=1.8
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias bias
VINN inn 0 1.1
VINP inp 0 dc 1.1 pwl(0 1.05 1u 1.05 11.5u 1.14996)
Xdut vddc 0 inp inn comp nbias pbias cmp
CL comp 0 5f
BN compn 0 v=v(comp)/v(vddc)
.control
set num_threads=1
dc VINP 1.05 1.20 0.5m
meas dc vtc when v(compn)=0.5 rise=1
let lo = vtc - 2m
let hi = vtc + 2m
dc VINP $&lo $&hi 2u
meas dc vtrip when v(compn)=0.5 rise=1
* ramp start 1.05 V at 1 us, 9.52 mV/us
let tstatic = 1u + (vtrip - 1.05)/9.52e3
* keep it as a shell variable: the transient opens a new plot
set tst = $&tstatic
tran 1n 11.5u 0 2n
meas tran tcross when v(compn)=0.5 rise=1
let delay_ns = (tcross - $tst)*1e9
meas tran iavg avg i(VDUT) from=1.5u to=11.5u
let idd_ua = -iavg*1e6
print delay_ns idd_ua
.endc
.end
