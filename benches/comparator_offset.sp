comparator_offset: threshold deviation of cmp from its nominal (one mismatch sample a run)
* The trip point is found on a slow rising ramp of INP against INN = 1.1 V (COMP = VDDA/2).
* offset_mv is the whole threshold's deviation, trip - 1.1 V minus the nominal pedestal of 29.581 mV
* (this deck at tt without mismatch). Pair, load, gain stage, the pedestal's own current copies and
* resistors, and the bias chain all carry mismatch here, so the sigma over samples is the random part
* of the threshold that the trim's OFFSET has to absorb.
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
VINP inp 0 PWL(0 1.08 5u 1.08 125u 1.2)
Xdut vddc 0 inp inn comp nbias pbias cmp
BN compn 0 v=v(comp)/v(vddc)

.control
set num_threads=1

* Both crossings are found with vector operations rather than measures, so that none can fail. Each
* is the first point at or above 0.5, interpolated against the point before it.
* coarse sweep, 1 mV steps
* Below the trip the clamp loop of cmp defeats Newton at almost every sweep point, and each such point
* costs a gmin stepping through the whole bias chain, so the sweeps start only about 35 mV under the
* lowest threshold expected and use no more points than the 20 uV resolution needs.
* INP rises 1 mV/us through the threshold: the rising trip that de-integration meets, with under
* 0.1 mV from the comparator's delay. A DC sweep needed gmin stepping at every point, 25 s a sample
tran 100n 125u 0 250n
meas tran vtrip find v(inp) when v(compn)=0.5 rise=1
let threshold_mv = (vtrip - 1.1)*1000
let offset_mv = threshold_mv - 29.581
let vdda_v = v(vdda)[0]
print threshold_mv offset_mv vdda_v
.endc
.end
