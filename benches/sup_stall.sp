sup_stall: reference and RDY from 0 V with VDDA stalled at 1.3 V for 100 us, GAIN 32
* bias, iref and sup as in adc_top; IBIAS 1 uA from VDDA, VCM 1.1 V through 1 kOhm, SUM and VDUM
* held at 1.1 V with the reference on SUM, the steering gates on VDDA. From 0 V (uic) VDDA rises to
* 1.3 V in 1 us while IBIAS, VCM, SUM and VDUM reach their values, stays there until 101 us and
* reaches the corner's supply at 102 us. The settled reference is the operating point's. The
* reference is first used 136 us after RDY's last rise (the controller's hold, reset and
* integration), and ref_error_pct is its largest error over the 80 us of a de-integration from there.
VDD vdda 0 DC {vdd} PWL(0 0 1u 1.3 101u 1.3 102u {vdd})
IIB vdda ibias DC 1u PWL(0 0 1u 1u)
IVCM 0 vcm DC 1.1m PWL(0 0 1u 1.1m)
RVCM vcm 0 1k
Xb vdda 0 pbb nbias vg2 vcasc up bias
VPB pbb pbi 0
VS sum 0 DC 1.1 PWL(0 0 1u 1.1)
VD vdum 0 DC 1.1 PWL(0 0 1u 1.1)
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
tran 10n 420u 0 50n uic
let err = 100*(-i(VS)*1e9/$iset - 1)
meas tran rdy_stall_max_v max v(rdy) from=2u to=101u
let rdy_low_in_stall = rdy_stall_max_v lt $half
meas tran ref_stall_pct find err at=100u
meas tran t_rise when v(rdy)=$half rise=last
let rdy_rise_us = (t_rise - 102e-6)*1e6
print rdy_low_in_stall rdy_rise_us

let t_use = t_rise + 136e-6
let t_done = t_use + 80e-6
set use = "$&t_use"
set done = "$&t_done"
meas tran err_use_pct find err at=$use
meas tran err_high max err from=$use to=$done
meas tran err_low min err from=$use to=$done
let ref_error_pct = max(abs(err_high), abs(err_low))
meas tran ref_peak_pct max err from=102u to=$done
print ref_error_pct
.endc
.end
