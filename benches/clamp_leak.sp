clamp_leak: SUM clamp leakage near VCM, its level at 10 uA and its overload flag; prints clamp_leak_pa
VDD vdda 0 {vdd}
IIB vdda ibias 1u
Xb vdda 0 pbias nbias vg2 vcasc rdy bias
VX x 0 1.1
VD vdum 0 1.1
VRS rs 0 0
VRSB rsb 0 {vdd}
VRD rd 0 {vdd}
VRDB rdb 0 0
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0
VG4 g4 0 0
VG5 g5 0 {vdd}
XI vdda 0 ibias pbias x vdum g0 g1 g2 g3 g4 g5 rs rsb rd rdb vg2 vcasc iref
* the clamp on its own supply source, so that only its own current is read at SUM
VSUM sum 0 1.1
Xdut vdda 0 sum pbias nbias ovl clamp
.control
set num_threads=1
* leakage from VCM - 50 mV to VCM + 50 mV
dc VSUM 1.05 1.15 0.01
let leak = abs(i(VSUM))*1e12
let clamp_leak_pa = vecmax(leak)
print clamp_leak_pa
* clamp level: SUM where 10 uA flows, against VDDA
dc VSUM 1.4 2.3 2m
let ic = -i(VSUM)
meas dc v10u when ic=10u
meas dc vdda_v find v(vdda) at=2
let clamp_v10u_over_vdda_mv = (v10u - vdda_v)*1000
print clamp_v10u_over_vdda_mv
* overload flag: SUM where OVL rises, against VDDA
meas dc vovl when v(ovl)=0.9 rise=1
let ovl_over_vdda_mv = (vovl - vdda_v)*1000
print ovl_over_vdda_mv
.endc
.end
