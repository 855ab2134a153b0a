iref_mismatch: GAIN array integral error and Iref/IBIAS drift of one mismatch sample
* The conditions are set in the control block (27 C and 1.8 V, then 0 C and 1.7 V, then 70 C and 1.9 V),
* so the corner only chooses the process. The gate and steering levels follow v(vddi), so altering VDD
* and VDDI moves every supply of the block.
.param vdd=1.8
VDD vdda 0 {vdd}
VDDI vddi 0 {vdd}
IIB vdda ibias 1u
Xb vdda 0 pbb nbias vg2 vcasc rdy bias
VPB pbb pbi 0
VS sum 0 1.1
VD vdum 0 1.1
BRS rs 0 V = v(vddi)
VRSB rsb 0 0
VRD rd 0 0
BRDB rdb 0 V = v(vddi)
VCODE code 0 0
BG0 g0 0 V = v(vddi) * (floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
BG1 g1 0 V = v(vddi) * (floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
BG2 g2 0 V = v(vddi) * (floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
BG3 g3 0 V = v(vddi) * (floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
BG4 g4 0 V = v(vddi) * (floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
BG5 g5 0 V = v(vddi) * (floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))
XI vddi 0 ibias pbi sum vdum g0 g1 g2 g3 g4 g5 rs rsb rd rdb vg2 vcasc iref
.control
set num_threads=1
let vdda_v = @VDD[dc]
print vdda_v

* GAIN SWEEP AT 27 C, 1.8 V
alter VDD dc=1.8
alter VDDI dc=1.8
option temp=27
dc VCODE 0 63 1
let isum = -i(VS)*1e9
let c = v(code)
let iref_g0_na = isum[0]
let iref_g32_na = isum[32]
let iref_g63_na = isum[63]
let unit_na = (isum[63] - isum[0]) / 63
let dev = (isum - (isum[0] + c*unit_na)) / unit_na
let gain_inl_unit = vecmax(abs(dev))
let fixed_per_unit = isum[0] / unit_na
print iref_g0_na iref_g32_na iref_g63_na unit_na fixed_per_unit gain_inl_unit

* FIXED PART AGAINST THE TRIM'S 218 UNITS
* The trim predicts Iref(GAIN') from Iref(63) with 218 fixed units, and sets OFFSET' on that prediction.
* A sample whose fixed part differs gives Iref(GAIN') / predicted = f at the typical trim (GAIN' 28),
* so each count, the pedestal's 12 clocks included, reads 1/f of its predicted value.
let fixed_dev_pct = (fixed_per_unit / 218 - 1) * 100
let f = (fixed_per_unit + 28) * (218 + 63) / ((fixed_per_unit + 63) * (218 + 28))
let fixed_shift_50_code = abs((64 + 12) * (1/f - 1))
let fixed_shift_100_code = abs((128 + 12) * (1/f - 1))
let fixed_shift_150_code = abs((192 + 12) * (1/f - 1))
print fixed_dev_pct fixed_shift_50_code fixed_shift_100_code fixed_shift_150_code

* RATIO AT GAIN 32
alter VCODE dc=32
op
let ratio_typ = -i(VS) / 1u
let vg2_typ_v = v(vg2)
let pd_typ_v = v(xi.pd)
print ratio_typ vg2_typ_v pd_typ_v
set typ = $&ratio_typ

* 0 C, 1.7 V
alter VDD dc=1.7
alter VDDI dc=1.7
option temp=0
op
let ratio_cold = -i(VS) / 1u
let vg2_cold_v = v(vg2)
let pd_cold_v = v(xi.pd)
print ratio_cold vg2_cold_v pd_cold_v
set cold = $&ratio_cold

* 70 C, 1.9 V
alter VDD dc=1.9
alter VDDI dc=1.9
option temp=70
op
let ratio_hot = -i(VS) / 1u
let vg2_hot_v = v(vg2)
let pd_hot_v = v(xi.pd)
print ratio_hot vg2_hot_v pd_hot_v
set hot = $&ratio_hot

* Back at 27 C and 1.8 V the ratio must repeat exactly, which shows that the sample's draw was kept.
alter VDD dc=1.8
alter VDDI dc=1.8
option temp=27
op
let ratio_again = -i(VS) / 1u
set again = $&ratio_again

* DRIFT
let drift_cold_pct = ($cold / $typ - 1) * 100
let drift_hot_pct = ($hot / $typ - 1) * 100
let drift_pct = max(abs(drift_cold_pct), abs(drift_hot_pct))
let repeat_pct = ($again / $typ - 1) * 100
print drift_cold_pct drift_hot_pct drift_pct repeat_pct
.endc
.end
