cmp_threshold: static threshold (pedestal) of cmp, INN = 1.1 V, INP swept up slowly by .dc
* The trip point is the INP level where COMP crosses VDDA/2 on a rising DC sweep; the threshold is
* that level minus INN, in mV. Run at temp 0/27/70 C and vdd 1.7/1.8/1.9 V to check review R5.
.param vdd=1.8
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias bias
VINN inn 0 1.1
VINP inp 0 1.1
Xdut vddc 0 inp inn comp nbias pbias cmp
* COMP as a fraction of the supply, so the crossing is at 0.5 whatever vdd
BN compn 0 v=v(comp)/v(vddc)
.control
set num_threads=1
* coarse sweep then a fine one around the crossing
dc VINP 1.05 1.20 0.5m
meas dc vtc when v(compn)=0.5 rise=1
let lo = vtc - 2m
let hi = vtc + 2m
dc VINP $&lo $&hi 2u
meas dc vtrip when v(compn)=0.5 rise=1
let threshold_mv = (vtrip - 1.1)*1000
print threshold_mv
.endc
.end
