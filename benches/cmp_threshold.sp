cmp_threshold: static threshold (pedestal) of cmp, INN = 1.1 V, INP swept up slowly by .dc
* The trip point is the INP level where COMP crosses VDDA/2 on a rising DC sweep; the threshold is
* that level minus INN, in mV. Run at temp 0/27/70 C and vdd 1.7/1.8/1.9 V to check review R5.
* PBIAS and NBIAS come from iref and bias as in adc_top: 1 uA into IBIAS, GAIN 32, the reference
* steered to VDUM, and iref's SUM and VDUM on a 1.1 V source of their own.
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
VMID mid 0 1.1

* BIAS CHAIN
IIB vdda ibias 1u
Xiref vdda 0 ibias pbias mid mid 0 0 0 0 0 vdda 0 vdda vdda 0 vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* COMPARATOR
VINN inn 0 1.1
VINP inp 0 1.1
Xdut vddc 0 inp inn comp nbias pbias cmp
* COMP as a fraction of the supply, so the crossing is at 0.5 whatever vdd
BN compn 0 v=v(comp)/v(vddc)

.control
set num_threads=1

* Both crossings are found with vector operations rather than measures, so that none can fail. Each
* is the first point at or above 0.5, interpolated against the point before it.
* coarse sweep, 2.5 mV steps
* Below the trip the clamp loop of cmp defeats Newton at almost every sweep point, and each such point
* costs a gmin stepping through the whole bias chain, so the coarse sweep spans only 5 to 65 mV (the
* row's 15 to 45 mV and more), and two finer sweeps, 250 uV and then 20 uV, close in on the crossing.
dc VINP 1.105 1.165 2.5m
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let lo = x[k0] - 0.25m
let hi = x[k1] + 0.25m
dc VINP $&lo $&hi 250u
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let lo = x[k0] - 0.02m
let hi = x[k1] + 0.02m
dc VINP $&lo $&hi 20u
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let vtrip = x[k0] + (0.5 - y[k0])*(x[k1] - x[k0])/(y[k1] - y[k0] + 1e-12)
let threshold_mv = (vtrip - 1.1)*1000
let pbias_v = v(pbias)[0]
let nbias_v = v(nbias)[0]
let vdda_v = v(vdda)[0]
print threshold_mv pbias_v nbias_v vdda_v
.endc
.end
