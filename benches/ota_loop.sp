ota_loop: integrator loop gain, broken at the OTA's inverting gate; prints dc_gain_db and phase_margin_deg
* Review R3. The loop is the one of INT: Cint = 21 pF from SUM to OUT, Cpd = 10 pF from SUM to ground,
* the comparator's input at OUT, the reset switch open. The loop is broken at the OTA's INN gate, a
* high-impedance point, so that the OTA still drives its whole load (Cint in series with Cpd).
*   - LDC, a DC-only path across Cint, holds the DC point: OUT = SUM = VCM + offset, as after reset.
*   - LBRK closes the break at DC only; CINJ injects the test signal at the gate for AC only.
* Loop gain T = -v(SUM)/v(INNG) (SUM is the signal that returns to the gate). phase_margin_deg =
* 180 + phase(T) where |T| = 1. dc_gain_db is the OTA's own A0 = |v(OUT)/v(INNG)| at 1 mHz, far below
* its dominant pole (a few Hz), with its real load and operating point.
* Not judged: the same loop at the ends of the linear range (copies E and F, each with its own bias
* block so that no AC reaches another copy through NBIAS): E with OUT = 0.3 V sinking 220 nA (110% of
* full scale at the end of INT), F with OUT = VDDA - 0.3 V sourcing 200 nA (the reference in DEINT).
* A source in series with their DC path across Cint sets the voltage Cint holds.
.param vdd=1.8
VDD vdda 0 {vdd}
* the OTA on its own supply source, at the same voltage, so that its current can be read alone
VDDO vddo 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias bias
VCM vcm 0 1.1
Xota vddo 0 vcm inng out nbias pbias ota
* Cint: 21 pF MIM (102.5 x 102.5 um), bottom plate on OUT as in adc_top
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5 mult=1
* photodiode capacitance (bench model of the photodiode)
CPD sum 0 10p
* the comparator in place: its INP on OUT and its INN on SUM, as in adc_top
Xcmp vdda 0 out sum comp nbias pbias cmp
* DC-only path across Cint (resonance with Cint near 0.03 Hz, far below the band of interest)
LDC out sum 1e12
* the break: DC through LBRK, AC test signal through CINJ
LBRK sum inng 1e12
CINJ inng inj 1
VINJ inj 0 dc 0 ac 1
* --- E: OUT = 0.3 V, sinking 220 nA (not judged) -------------------------------------------------
IBXE pbiase 0 100n
Xbe vdda 0 pbiase nbiase bias
Xe vdda 0 vcm inge oute nbiase pbiase ota
XCIE sume oute sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5 mult=1
CPDE sume 0 10p
Xcmpe vdda 0 oute sume compe nbiase pbiase cmp
IPDE 0 sume 220n
VCIE sume ldce 0.8
LDCE ldce oute 1e12
LBRKE sume inge 1e12
CINJE inge injE 1
VINJE injE 0 dc 0 ac 1
* --- F: OUT = VDDA - 0.3 V, sourcing 200 nA (not judged) -----------------------------------------
IBXF pbiasf 0 100n
Xbf vdda 0 pbiasf nbiasf bias
Xf vdda 0 vcm ingf outf nbiasf pbiasf ota
XCIF sumf outf sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5 mult=1
CPDF sumf 0 10p
Xcmpf vdda 0 outf sumf compf nbiasf pbiasf cmp
IPDF sumf 0 200n
VCIF sumf ldcf {1.4-vdd}
LDCF ldcf outf 1e12
LBRKF sumf ingf 1e12
CINJF ingf injF 1
VINJF injF 0 dc 0 ac 1
.control
* the DC points the loops are linearised at (OUT = SUM = VCM + the OTA's offset; and the swing ends)
op
let out_dc_v = v(out)
let out_lo_v = v(oute)
let out_hi_v = v(outf)
print out_dc_v out_lo_v out_hi_v
* A0 at 1 mHz (one point)
ac lin 1 1m 1m
let dc_gain_db = db(mag(v(out)/v(inng)))
let a0_lo_db = db(mag(v(oute)/v(inge)))
let a0_hi_db = db(mag(v(outf)/v(ingf)))
print dc_gain_db a0_lo_db a0_hi_db
* loop gain from 10 Hz (above the LDC/Cint notch) to 100 MHz
ac dec 100 10 100meg
let t = -v(sum)/v(inng)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let phase_margin_deg = 180 + ph_ugf
let ugf_khz = ugf_hz/1000
print phase_margin_deg ugf_khz
* gain margin: 1/|T| at its largest where the phase of T is beyond -180 deg (near 1.8 MHz at every
* corner). Taken with vector operations, not a measure, so that it can't fail and void the run;
* 1000 means the phase never passes -180 deg below 100 MHz.
let beyond = tph lt -180
let t_beyond_db = tdb*beyond - 1000*(1 - beyond)
let gain_margin_db = -vecmax(t_beyond_db)
print gain_margin_db
* E and F
let te = -v(sume)/v(inge)
let tf = -v(sumf)/v(ingf)
let tedb = db(te)
let tfdb = db(tf)
let teph = cph(te)*180/pi
let tfph = cph(tf)*180/pi
meas ac ugf_lo_hz when tedb=0 fall=1
meas ac ph_lo find teph at=ugf_lo_hz
meas ac ugf_hi_hz when tfdb=0 fall=1
meas ac ph_hi find tfph at=ugf_hi_hz
let pm_lo_deg = 180 + ph_lo
let pm_hi_deg = 180 + ph_hi
print pm_lo_deg pm_hi_deg
.endc
.end
