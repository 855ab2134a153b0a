ota_loop: integrator loop gain, broken at the OTA's inverting gate; prints dc_gain_db and phase_margin_deg
* Review R3. The loop is the one of INT: Cint = 21 pF from SUM to OUT, Cpd = 10 pF from SUM to ground,
* both comparators' inputs at OUT and SUM, the reset switch open. The loop is broken at the OTA's INN gate, a
* high-impedance point, so that the OTA still drives its whole load (Cint in series with Cpd).
*   - LDC, a DC-only path across Cint, holds the DC point: OUT = SUM = VCM + offset, as after reset.
*   - LBRK closes the break at DC only; CINJ injects the test signal at the gate for AC only.
* Loop gain T = -v(SUM)/v(INNG) (SUM is the signal that returns to the gate). phase_margin_deg =
* 180 + phase(T) where |T| = 1. dc_gain_db is the OTA's own A0 = |v(OUT)/v(INNG)| at 1 mHz, far below
* its dominant pole (a few Hz), with its real load and operating point.
* PBIAS and NBIAS come from iref and bias as in adc_top: 1 uA into IBIAS, GAIN 32, the reference
* steered to VDUM, and iref's SUM and VDUM on a 1.1 V source of their own.
* Not judged: the same loop at the ends of the linear range (copies E and F, each with its own iref
* and bias block so that no AC reaches another copy through PBIAS or NBIAS): E with OUT = 0.3 V
* sinking 220 nA (110% of full scale at the end of INT), F with OUT = VDDA - 0.3 V sourcing 200 nA
* (the reference in DEINT). A source in series with their DC path across Cint sets the voltage Cint holds.
VDD vdda 0 {vdd}
* the OTA on its own supply source, at the same voltage, so that its current can be read alone
VDDO vddo 0 {vdd}
VCM vcm 0 1.1
VMID mid 0 1.1

* BIAS CHAIN
IIB vdda ibias 1u
Xiref vdda 0 ibias pbias mid mid 0 0 0 0 0 vdda 0 vdda vdda 0 vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* LOOP
Xota vddo 0 vcm inng out nbias pbias ota
* Cint, bottom plate on OUT as in adc_top
XCI sum out cint
* photodiode (bench model: 10 pF) on SUM through its steering gate, as in INT
Xpd vdda 0 ipd sum mid vdda 0 0 vdda pdsw
CPD ipd 0 10p
* both comparators in place, as in adc_top: the trip comparator (OUT against SUM) and SHI (SUM against VCM)
Xcmp vdda 0 out sum comp nbias pbias cmp
Xshi vdda 0 sum vcm shi nbias pbias cmp
* DC-only path across Cint (resonance with Cint near 0.03 Hz, far below the band of interest)
LDC out sum 1e12
* the break: DC through LBRK, AC test signal through CINJ
LBRK sum inng 1e12
CINJ inng inj 1
VINJ inj 0 dc 0 ac 1

* E: OUT = 0.3 V, SINKING 220 NA (NOT JUDGED)
IIBE vdda ibiase 1u
Xirefe vdda 0 ibiase pbiase mid mid 0 0 0 0 0 vdda 0 vdda vdda 0 vg2e vcasce iref
Xbe vdda 0 pbiase nbiase vg2e vcasce rdye bias
Xe vdda 0 vcm inge oute nbiase pbiase ota
XCIE sume oute cint
Xpde vdda 0 ipde sume mid vdda 0 0 vdda pdsw
CPDE ipde 0 10p
Xcmpe vdda 0 oute sume compe nbiase pbiase cmp
Xshie vdda 0 sume vcm shie nbiase pbiase cmp
IPDE 0 ipde 220n
VCIE sume ldce 0.8
LDCE ldce oute 1e12
LBRKE sume inge 1e12
CINJE inge injE 1
VINJE injE 0 dc 0 ac 1

* F: OUT = VDDA - 0.3 V, SOURCING 200 NA (NOT JUDGED)
IIBF vdda ibiasf 1u
Xireff vdda 0 ibiasf pbiasf mid mid 0 0 0 0 0 vdda 0 vdda vdda 0 vg2f vcascf iref
Xbf vdda 0 pbiasf nbiasf vg2f vcascf rdyf bias
Xf vdda 0 vcm ingf outf nbiasf pbiasf ota
XCIF sumf outf cint
* in DEINT the photodiode is on VDUM
Xpdf vdda 0 ipdf sumf mid 0 vdda vdda 0 pdsw
CPDF ipdf 0 10p
Xcmpf vdda 0 outf sumf compf nbiasf pbiasf cmp
Xshif vdda 0 sumf vcm shif nbiasf pbiasf cmp
IPDF sumf 0 200n
VCIF sumf ldcf {1.4-vdd}
LDCF ldcf outf 1e12
LBRKF sumf ingf 1e12
CINJF ingf injF 1
VINJF injF 0 dc 0 ac 1

.control
set num_threads=1
let vdda_v = @VDD[dc]
print vdda_v

* DC POINTS
op
let out_dc_v = v(out)
let out_lo_v = v(oute)
let out_hi_v = v(outf)
let pbias_v = v(pbias)
let nbias_v = v(nbias)
print out_dc_v out_lo_v out_hi_v pbias_v nbias_v

* A0, ONE POINT AT 1 mHz
ac lin 1 1m 1m
let dc_gain_db = db(mag(v(out)/v(inng)))
let a0_lo_db = db(mag(v(oute)/v(inge)))
let a0_hi_db = db(mag(v(outf)/v(ingf)))
print dc_gain_db a0_lo_db a0_hi_db

* LOOP GAIN, 10 HZ TO 100 MHZ
ac dec 100 10 100meg
let f = real(frequency)
let n = length(f)
let idx = vector(n)

* The crossovers and phases are taken with vector operations, not measures: a failed measure would
* leave a vector undefined or stale. Each crossover is the first point at or under 0 dB, interpolated
* in log frequency against the point before it; with no crossover in the band it reads 100 MHz.
let t = -v(sum)/v(inng)
let tdb = db(t)
let tph = cph(t)*180/pi
let c1 = vecmin(idx*(tdb le 0) + (n-1)*(tdb gt 0))
let c1 = c1 + (c1 lt 1)
let c0 = c1 - 1
let fr = tdb[c0]/(tdb[c0] - tdb[c1] + 1e-12)
let ugf_hz = f[c0]*(f[c1]/f[c0])^fr
let phase_margin_deg = 180 + tph[c0] + fr*(tph[c1] - tph[c0])
* the unwrapped phase can sit a turn high; a margin over 180 deg is a negative one
let phase_margin_deg = phase_margin_deg - 360*(phase_margin_deg gt 180)
let ugf_khz = ugf_hz/1000
print phase_margin_deg ugf_khz

* gain margin: 1/|T| at its largest where the phase of T is beyond -180 deg (near 1.5 MHz at every
* corner); 1000 means the phase never passes -180 deg below 100 MHz
let beyond = tph lt -180
let t_beyond_db = tdb*beyond - 1000*(1 - beyond)
let gain_margin_db = -vecmax(t_beyond_db)
print gain_margin_db

* E and F
let te = -v(sume)/v(inge)
let tedb = db(te)
let teph = cph(te)*180/pi
let e1 = vecmin(idx*(tedb le 0) + (n-1)*(tedb gt 0))
let e1 = e1 + (e1 lt 1)
let e0 = e1 - 1
let fre = tedb[e0]/(tedb[e0] - tedb[e1] + 1e-12)
let ugf_lo_hz = f[e0]*(f[e1]/f[e0])^fre
let pm_lo_deg = 180 + teph[e0] + fre*(teph[e1] - teph[e0])
let pm_lo_deg = pm_lo_deg - 360*(pm_lo_deg gt 180)

let tf = -v(sumf)/v(ingf)
let tfdb = db(tf)
let tfph = cph(tf)*180/pi
let h1 = vecmin(idx*(tfdb le 0) + (n-1)*(tfdb gt 0))
let h1 = h1 + (h1 lt 1)
let h0 = h1 - 1
let frf = tfdb[h0]/(tfdb[h0] - tfdb[h1] + 1e-12)
let ugf_hi_hz = f[h0]*(f[h1]/f[h0])^frf
let pm_hi_deg = 180 + tfph[h0] + frf*(tfph[h1] - tfph[h0])
let pm_hi_deg = pm_hi_deg - 360*(pm_hi_deg gt 180)
print ugf_lo_hz ugf_hi_hz pm_lo_deg pm_hi_deg
.endc
.end
