sup_alone: supervisor brown-out level, VDDA falling and rising, with bias alone on an ideal 100 nA sink
* The reference copy at PBIAS is an ideal sink and VG2 and VCASC sit at fixed levels, so that the
* deck runs on the drawn sup and bias without iref's extraction. VG2 at 0.45 V, above its settled
* level at every corner (0.41 V at ss_cold), holds the sense's node low and the bias's boost off, so
* the brown-out detector alone sets RDY. VCM is a 1.1 V source through 1 kOhm. VDDA leaves the
* corner's supply at 10 us and goes down to 1.3 V and back at 0.5 mV/us.
VDD vdda 0 DC {vdd} PWL(0 {vdd} 10u {vdd} {10u+(vdd-1.3)*2000u} 1.3 {20u+(vdd-1.3)*2000u} 1.3 {20u+(vdd-1.3)*4000u} {vdd})
VSUP vdda vdds 0
IBX pbias 0 100n
IVCM 0 vcm 1.1m
RVCM vcm 0 1k
VVG2 vg2 0 0.45
VVCASC vcasc 0 0.85
Xb vdda 0 pbias nbias vg2 vcasc up bias
XS vdds 0 vcm vg2 pbias nbias up rdy sup
.control
set num_threads=1
op
let vdda_v = v(vdda)
let isup_na = i(VSUP)*1e9
let rdy_v = v(rdy)
let up_v = v(up)
let s_v = v(xs.s)
print vdda_v isup_na rdy_v up_v s_v
let halfv = vdda_v/2
set half = "$&halfv"
let tendv = 20e-6 + (vdda_v - 1.3)*4e-3
set tend = "$&tendv"

tran 0.1u $tend 0 0.5u
meas tran bod_fall_v find v(vdda) when v(rdy)=$half fall=1
meas tran bod_rise_v find v(vdda) when v(rdy)=$half rise=1
.endc
.end
