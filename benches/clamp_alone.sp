clamp_alone: SUM clamp leakage near VCM, its level at 10 uA and its overload flag, the clamp alone
VDD vdda 0 {vdd}

* BIAS
* The reference's 100 nA PBIAS copy is an ideal sink here, so that the row simulates the clamp and
* the bias diodes without the drawn iref. VG2 and VCASC sit at their settled levels, so that the
* start-up boost is off.
IPB pbias 0 100n
VVG2 vg2 0 0.4
VVCASC vcasc 0 0.85
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* DUT
VSUM sum 0 1.1
Xdut vdda 0 sum pbias nbias ovl clamp

.control
set num_threads=1

* leakage, VCM - 50 mV to VCM + 50 mV
dc VSUM 1.05 1.15 0.01
let leak = abs(i(VSUM))*1e12
let clamp_leak_pa = vecmax(leak)
print clamp_leak_pa

* clamp level at 10 uA
dc VSUM 1.4 2.3 2m
let ic = -i(VSUM)
meas dc v10u when ic=10u
meas dc vdda_v find v(vdda) at=2
let clamp_v10u_over_vdda_mv = (v10u - vdda_v)*1000
print clamp_v10u_over_vdda_mv

* overload flag
meas dc vovl when v(ovl)=0.9 rise=1
let ovl_over_vdda_mv = (vovl - vdda_v)*1000
print ovl_over_vdda_mv
.endc
.end
