cmp_delay_slow: comparator delay on the slowest de-integration ramp, GAIN 0 into the largest Cint
* As cmp_delay, but the ramp is the slowest the converter makes at the corner: Iref at GAIN 0, read
* from the deck's own iref, into the drawn Cint, read by one-point AC on its extraction at the same
* corner. With the trip feedback too strong the comparator trips ahead of its static threshold on such
* a ramp, and delay_slow_ns turns negative.
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
VMID mid 0 1.1

* BIAS CHAIN
* PBIAS and NBIAS as in adc_top: 1 uA into IBIAS, GAIN 0. The reference is steered to SUM (RS=1), whose
* pin has its own 1.1 V source VSUM so that Iref can be read.
IIB vdda ibias 1u
VSUM isum 0 1.1
Xiref vdda 0 ibias pbias isum mid 0 0 0 0 0 0 vdda 0 0 vdda vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* CINT
* plate to plate by one-point AC, as in cint_cap
VCS csum 0 dc 1.1 ac 1
VCO cout 0 dc 1.1 ac 0
XCI csum cout cint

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

* IREF AT GAIN 0 INTO THE DRAWN CINT
ac lin 1 1k 1k
let cint = imag(i(VCO))/(2*pi*1k)
let cint_pf = cint*1e12
print cint_pf
set cint_f = $&cint
op
let iref = -i(VSUM)
let slope = iref/$cint_f
set slope_vs = $&slope
let iref_na = iref*1e9
print iref_na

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
set tst = $&tstatic
set tstop = $&tend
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
let delay_slow_ns = (tcross - $tst)*1e9
let ramp_mv_per_us = $slope_vs*1e-3
let vdda_v = v(vdda)[0]
print ramp_mv_per_us delay_slow_ns vdda_v
.endc
.end
