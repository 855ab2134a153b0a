sup_brownout: reference and RDY through a 5 us brown-out of VDDA to 1.1 V, GAIN 32
* bias, iref and sup as in adc_top from the operating point; IBIAS 1 uA ideal from VDDA, VCM a 1.1 V
* source through 1 kOhm, SUM and VDUM held at 1.1 V with the reference on SUM, the steering gates on
* VDDA as the phase block drives them. VDDA falls at 20 us in 0.2 us, stays at 1.1 V for 5 us and is
* back at 25.4 us. The controller holds a conversion until RDY has been high for 192 clocks, then
* runs 96 clocks of reset and 256 of integration: the reference is first used 136 us after RDY's last
* rise, and ref_error_pct is its largest error over the 80 us of a de-integration from there.
VDD vdda 0 DC {vdd} PWL(0 {vdd} 20u {vdd} 20.2u 1.1 25.2u 1.1 25.4u {vdd})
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
XS vdda 0 vcm vg2 pbb nbias up rdy sup
.option method=gear
.control
set num_threads=1
op
let vdda_v = v(vdda)
let iset_na = -i(VS)*1e9
print vdda_v iset_na
let halfv = vdda_v/2
set half = "$&halfv"
set iset = "$&iset_na"

save i(VS) v(rdy) v(up) v(vdda)
tran 10n 320u 0 50n
let err = 100*(-i(VS)*1e9/$iset - 1)
meas tran t_fall when v(rdy)=$half fall=1
meas tran t_rise when v(rdy)=$half rise=last
let rdy_fall_us = (t_fall - 20e-6)*1e6
let rdy_rise_us = (t_rise - 25.4e-6)*1e6
print rdy_fall_us rdy_rise_us

* the reference 4, 24 and 54 us after VDDA is back, and over the first de-integration
meas tran err_4us_pct find err at=29.4u
meas tran err_24us_pct find err at=49.4u
meas tran err_54us_pct find err at=79.4u
let t_use = t_rise + 136e-6
let t_done = t_use + 80e-6
set use = "$&t_use"
set done = "$&t_done"
meas tran err_use_pct find err at=$use
meas tran err_high max err from=$use to=$done
meas tran err_low min err from=$use to=$done
let ref_error_pct = max(abs(err_high), abs(err_low))
meas tran ref_peak_pct max err from=25.4u to=$done
print ref_error_pct
.endc
.end
