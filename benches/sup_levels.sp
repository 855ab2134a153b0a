sup_levels: supervisor brown-out level, VDDA falling and rising, and the supervisor's current, GAIN 32
* bias, iref and sup as in adc_top, IBIAS 1 uA ideal from VDDA, VCM a 1.1 V source through 1 kOhm,
* SUM and VDUM held at 1.1 V with the reference on SUM. sup's VDDA pin has its own 0 V probe.
* 1) op at the corner's supply: the supervisor's current, RDY and the sense node.
* 2) .tran of VDDA down from the corner's supply to 1.3 V and back at 0.5 mV/us: the levels where BOK
*    falls and rises, and where RDY does (the sense can pull RDY down first if the reference sags at
*    low supply). A .dc sweep of VDDA needed gmin stepping at most points, which landed the brown-out
*    detector on either side of its hysteresis. At 2 mV/us each level lay about 5 mV further out.
* VDDA: 10 us at the corner's supply, down to 1.3 V and back at 0.5 mV/us
VDD vdda 0 DC {vdd} PWL(0 {vdd} 10u {vdd} {10u+(vdd-1.3)*2000u} 1.3 {20u+(vdd-1.3)*2000u} 1.3 {20u+(vdd-1.3)*4000u} {vdd})
VSUP vdda vdds 0
IIB vdda ibias 1u
IVCM 0 vcm 1.1m
RVCM vcm 0 1k
Xb vdda 0 pbb nbias vg2 vcasc up bias
VPB pbb pbi 0
VS sum 0 1.1
VD vdum 0 1.1
ERS rs 0 vdda 0 1
ERDB rdb 0 vdda 0 1
VG5 g5 0 {vdd}
VZ z 0 0
XI vdda 0 ibias pbi sum vdum z z z z z g5 rs z z rdb vg2 vcasc iref
XS vdds 0 vcm vg2 pbb nbias up rdy sup
.control
set num_threads=1
op
let vdda_v = v(vdda)
let isup_na = i(VSUP)*1e9
let iref_na = -i(VS)*1e9
let rdy_v = v(rdy)
let s_v = v(xs.s)
print vdda_v isup_na iref_na rdy_v s_v
let halfv = vdda_v/2
set half = "$&halfv"
set supply = "$&vdda_v"

let tendv = 20e-6 + (vdda_v - 1.3)*4e-3
set tend = "$&tendv"
tran 0.1u $tend 0 0.5u
meas tran bod_fall_v find v(vdda) when v(xs.bok)=$half fall=1
meas tran rdy_fall_v find v(vdda) when v(rdy)=$half fall=1
meas tran bod_rise_v find v(vdda) when v(xs.bok)=$half rise=1
meas tran rdy_rise_v find v(vdda) when v(rdy)=$half rise=1
let bod_hysteresis_mv = (bod_rise_v - bod_fall_v)*1000
print bod_hysteresis_mv

.endc
.end
