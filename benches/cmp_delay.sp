cmp_delay: comparator delay on the de-integration ramp, at the corner's own Iref/Cint slope
* INN = 1.1 V (SUM). A rising .dc sweep first finds the static trip point (COMP = VDDA/2); then INP
* starts 80 mV below it (the comparator fully decided low, its clamp engaged) and ramps up through it
* at Iref/Cint. delay_ns = time COMP crosses VDDA/2 minus time INP crosses the static trip point.
* Iref is read at GAIN 32 from the deck's own iref (an op, the reference steered to SUM, SUM on a 1.1 V
* source), and Cint from a cint cell of its own by a one-point .ac, so the slope carries the corner's
* process and its R and C skew.
* idd_ua = the comparator's own VDDA current (its own source VDUT), averaged over the transient from
* 1.5 us (the ramp under way) to its end, never from an operating point.
* COMP drives 5 fF, a flop input and its wire.
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
VMID mid 0 1.1

* BIAS CHAIN
* PBIAS and NBIAS as in adc_top: 1 uA into IBIAS, GAIN 32. The reference is steered to SUM (RS=1), whose
* pin has its own 1.1 V source VSUM so that Iref can be read.
IIB vdda ibias 1u
VSUM isum 0 1.1
Xiref vdda 0 ibias pbias isum mid 0 0 0 0 0 vdda vdda 0 0 vdda vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* CINT
VCX cx 0 dc 0 ac 1
XCX cx 0 cint

* RAMP
* INP = v(vst) + slope x (time - 1 us) after 1 us. Both levels are DC sources that the control section
* sets with alter: VST to the start level, VSLP to the slope in V/s.
VST vst 0 1.1
VSLP slp 0 0
BINP inp 0 V = v(vst) + v(slp)*max(time - 1u, 0)

* COMPARATOR
VINN inn 0 1.1
Xdut vddc 0 inp inn comp nbias pbias cmp
CL comp 0 5f
BN compn 0 v=v(comp)/v(vddc)

.control
set num_threads=1

* IREF AT GAIN 32
op
let iref = -i(VSUM)
set iref_a = $&iref

* CINT BY ONE-POINT AC
ac lin 1 1k 1k
let cint = -imag(i(VCX))/(2*pi*1k)
let slope = $iref_a/cint
set slope_vs = $&slope
let iref_na = $iref_a*1e9
let cint_pf = cint*1e12
print iref_na cint_pf

* STATIC TRIP
* Crossings here are found with vector operations rather than measures, so that none can fail. Each
* is the first point at or above 0.5, interpolated against the point before it. The coarse sweep starts
* close to the trip because below it nearly every point needs a gmin stepping (see cmp_threshold).
dc VST 1.105 1.165 2.5m
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let lo = x[k0] - 0.25m
let hi = x[k1] + 0.25m
dc VST $&lo $&hi 250u
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let lo = x[k0] - 0.02m
let hi = x[k1] + 0.02m
dc VST $&lo $&hi 20u
let y = v(compn)
let x = v(inp)
let n = length(y)
let k1 = vecmin(vector(n)*(y ge 0.5) + (n-1)*(y lt 0.5))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let vtrip = x[k0] + (0.5 - y[k0])*(x[k1] - x[k0])/(y[k1] - y[k0] + 1e-12)

* RAMP THROUGH THE TRIP
* shell variables carry the values into the transient's plot
let vstart = vtrip - 80m
let tstatic = 1u + 80m/$slope_vs
let tend = tstatic + 2.5u
let tavg = tend - 1n
set tst = $&tstatic
set tstop = $&tend
set tavg = $&tavg
alter VST = $&vstart
alter VSLP = $slope_vs
tran 1n $tstop 0 2n

let y = v(compn)
let n = length(y)
let up = (y ge 0.5)*(time gt 1u)
let k1 = vecmin(vector(n)*up + (n-1)*(1 - up))
let k1 = k1 + (k1 lt 1)
let k0 = k1 - 1
let tcross = time[k0] + (0.5 - y[k0])*(time[k1] - time[k0])/(y[k1] - y[k0] + 1e-12)
let delay_ns = (tcross - $tst)*1e9
meas tran iavg avg i(VDUT) from=1.5u to=$tavg
let idd_ua = -iavg*1e6
let ramp_mv_per_us = $slope_vs*1e-3
let vdda_v = v(vdda)[0]
print ramp_mv_per_us delay_ns idd_ua vdda_v
.endc
.end
