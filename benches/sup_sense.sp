sup_sense: reference current at which the supervisor's sense pulls RDY low, GAIN 32
* bias, iref and sup as in adc_top, IBIAS 1 uA ideal from VDDA, VCM a 1.1 V source through 1 kOhm,
* SUM and VDUM held at 1.1 V with the reference on SUM.
* IX draws current from VG2, which takes it from the diode D and lowers every unit on VG2 alike. A .dc
* of IX finds where SOK falls; the threshold is the reference current there over its value at IX = 0.
* Steps of 0.25 nA (0.4 % of D's current) read within 0.05 % of a sweep in 0.02 nA steps, which took
* 7 minutes because every point near the threshold needs many iterations.
VDD vdda 0 {vdd}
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
IX vg2 0 0
.control
set num_threads=1
op
let vdda_v = v(vdda)
let iref_na = -i(VS)*1e9
print vdda_v iref_na
let halfv = vdda_v/2
set half = "$&halfv"

dc IX 0 25n 0.25n
let iref = -i(VS)
let fraction = 100*iref/iref[0]
meas dc sense_threshold_pct find fraction when v(xs.sok)=$half fall=1
.endc
.end
