comparator_offset: input offset of cmp with its own pedestal removed (one mismatch sample a run)
* The trip point is found by a rising .dc sweep of INP against INN = 1.1 V (COMP = VDDA/2). The
* sample's own pedestal is measured across its resistors: with INP low (M1 off) the INP-side resistor
* carries only Ip_p, so V(S1) - V(T) = Ip_p*R1; with INN low (M2 off) the INN-side resistor carries
* only Ip_n, so V(T) - V(S2) = Ip_n*R2. offset_mv = trip - 1.1 V - (Ip_p*R1 + Ip_n*R2), signed.
* Its mean carries the pair's body effect (the sources sit 25 mV apart, so the trip is about n = 1.2
* times the I*R pedestal); its sigma over samples is the random offset of pair, load and gain stage.
.param vdd=1.8
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias bias
VINN inn 0 1.1
VINP inp 0 1.1
Xdut vddc 0 inp inn comp nbias pbias cmp
BN compn 0 v=v(comp)/v(vddc)
.control
set num_threads=1
dc VINP 0.95 1.25 0.5m
meas dc vtc when v(compn)=0.5 rise=1
let lo = vtc - 2m
let hi = vtc + 2m
dc VINP $&lo $&hi 2u
meas dc vtrip when v(compn)=0.5 rise=1
set vt = $&vtrip
* Ip_p*R1 with the INP side off
alter VINP = 0.5
op
let pedp = v(xdut.s1) - v(xdut.t)
set pp = $&pedp
* Ip_n*R2 with the INN side off
alter VINP = 1.1
alter VINN = 0.5
op
let pedn = v(xdut.t) - v(xdut.s2)
set pn = $&pedn
let pedestal_ir_mv = ($pp + $pn)*1000
let offset_mv = ($vt - 1.1)*1000 - pedestal_ir_mv
print pedestal_ir_mv offset_mv
.endc
.end
