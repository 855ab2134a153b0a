iref_gain: reference sink current against GAIN, SUM and VDUM held at 1.1 V, RS=1
* IBIAS 1 uA ideal from VDDA; the bias block is the load of the PBIAS copy (its diode sinks nothing
* else here). iref's VDDA pin has its own source so that the block's supply current reads apart.
* GAIN is swept over all 64 codes by a DC sweep of a code voltage that B-sources decode into bits
* (a superset of the codes 0,1,2,4,8,16,31,32,33,63).
VDD vdda 0 {vdd}
VDDI vddi 0 {vdd}
IIB vdda ibias 1u
Xb vdda 0 pbb nbias vg2 vcasc rdy bias
VPB pbb pbi 0
VS sum 0 1.1
VD vdum 0 1.1
VRS rs 0 {vdd}
VRSB rsb 0 0
VRD rd 0 0
VRDB rdb 0 {vdd}
VCODE code 0 0
BG0 g0 0 V = {vdd} * (floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
BG1 g1 0 V = {vdd} * (floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
BG2 g2 0 V = {vdd} * (floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
BG3 g3 0 V = {vdd} * (floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
BG4 g4 0 V = {vdd} * (floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
BG5 g5 0 V = {vdd} * (floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))
XI vddi 0 ibias pbi sum vdum g0 g1 g2 g3 g4 g5 rs rsb rd rdb vg2 vcasc iref
.control
let vdda_v = @VDD[dc]
print vdda_v
dc VCODE 0 63 1
let isum = -i(VS)*1e9
let c = v(code)
let iref_g0_na = isum[0]
let iref_g32_na = isum[32]
let iref_g63_na = isum[63]
let unit_na = (isum[63] - isum[0]) / 63
let dev = (isum - (isum[0] + c*unit_na)) / unit_na
let inl_units = vecmax(abs(dev))
let iref_g1_na = isum[1]
let iref_g31_na = isum[31]
let iref_g33_na = isum[33]
* ratio of the fixed part to the unit (218 by design) and the scale against IBIAS (0.2004 at GAIN 32)
let fixed_per_unit = isum[0] / unit_na
let ratio_g32 = isum[32] / 1000
let pbias_copy_na = i(VPB)[32]*1e9
let vdda_ua = -i(VDDI)[32]*1e6
let vg2_v = v(vg2)[32]
let nf_v = v(xi.nf)[32]
let vcasc_v = v(vcasc)[32]
let pd_v = v(xi.pd)[32]
let x_v = v(xi.x)[32]
print iref_g0_na iref_g32_na iref_g63_na unit_na inl_units
print iref_g1_na iref_g31_na iref_g33_na fixed_per_unit ratio_g32
print pbias_copy_na vdda_ua
print vg2_v nf_v vcasc_v pd_v x_v
.endc
.end
