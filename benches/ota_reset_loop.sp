ota_reset_loop: OTA loop gain in RESET, broken at the OTA's inverting gate; prints reset_pm_10p_deg and reset_max_cpd_pf
* In RESET the OTA is a unity follower: OUT -> rst_sw (closed) -> SUM -> INN, with Cint shorted by the
* switch. SUM carries the photodiode through the closed IPD-to-SUM gate of pdsw, the iref steering
* gates (reference to VDUM), the SUM clamp, the comparator's INN and SHI's INP; OUT carries the comparator's INP.
* The loop is broken at the OTA's INN gate as in ota_loop: LBRK closes it at DC only, CINJ injects the
* test signal for AC only. T = -v(SUM)/v(INNG), phase margin = 180 + phase(T) where |T| = 1.
* The capacitance at IPD is stepped over 10 pF (the product's photodiode), 20 to 50 pF (a tester's, as
* the trim accepts) and 1 pF (none); reset_pm_worst_deg, the least of these margins, is the row.
VDD vdda 0 {vdd}
VCM vcm 0 1.1
VDUM vdum 0 1.1

* BIAS CHAIN
* as in adc_top: 1 uA into IBIAS, GAIN 32, the reference steered to VDUM, iref's SUM pin on the loop's SUM
IIB vdda ibias 1u
Xiref vdda 0 ibias pbias sum vdum 0 0 0 0 0 vdda 0 vdda vdda 0 vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* LOOP
Xota vdda 0 vcm inng out nbias pbias ota
XCI sum out cint
Xrst vdda 0 sum out vdda 0 rst_sw
Xpd vdda 0 ipd sum vdum vdda 0 0 vdda pdsw
CPD ipd 0 10p
IPD 0 ipd 220n
Xcmp vdda 0 out sum comp nbias pbias cmp
Xshi vdda 0 sum vcm shi nbias pbias cmp
Xclamp vdda 0 sum pbias nbias ovl clamp
Cw_sum sum 0 60f
Cw_out out 0 60f
Cw_ipd ipd 0 30f

* BREAK
LBRK sum inng 1e12
CINJ inng inj 1
VINJ inj 0 dc 0 ac 1

.control
set num_threads=1
let vdda_v = @VDD[dc]
print vdda_v

op
let out_dc_v = v(out)
let sum_dc_v = v(sum)
print out_dc_v sum_dc_v

* The crossovers and phases are taken with vector operations, not measures: a measure that failed at
* one capacitance would leave the previous capacitance's value in place. Each crossover is the first
* point at or under 0 dB, interpolated in log frequency against the point before it; with no crossover
* in the band it reads 100 MHz.
set pms = ( )
set ugfs = ( )
foreach cpd 10p 20p 30p 40p 50p 1p
  alter CPD = $cpd
  ac dec 100 10 100meg
  let f = real(frequency)
  let n = length(f)
  let t = -v(sum)/v(inng)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let c1 = vecmin(vector(n)*(tdb le 0) + (n-1)*(tdb gt 0))
  let c1 = c1 + (c1 lt 1)
  let c0 = c1 - 1
  let fr = tdb[c0]/(tdb[c0] - tdb[c1] + 1e-12)
  let ugf = f[c0]*(f[c1]/f[c0])^fr
  let pm = 180 + tph[c0] + fr*(tph[c1] - tph[c0])
  let pm = pm - 360*(pm gt 180)
  set pms = ( $pms $&pm )
  set ugfs = ( $ugfs $&ugf )
end

let reset_pm_10p_deg = $pms[1]
let reset_pm_20p_deg = $pms[2]
let reset_pm_30p_deg = $pms[3]
let reset_pm_40p_deg = $pms[4]
let reset_pm_50p_deg = $pms[5]
let reset_ugf_10p_khz = $ugfs[1]/1000
let reset_ugf_50p_khz = $ugfs[5]/1000
let pmv = vector(5)
let pmv[0] = reset_pm_10p_deg
let pmv[1] = reset_pm_20p_deg
let pmv[2] = reset_pm_30p_deg
let pmv[3] = reset_pm_40p_deg
let pmv[4] = reset_pm_50p_deg
let reset_max_cpd_pf = vecmax((pmv ge 55)*(vector(5) + 1)*10)
let reset_pm_1p_deg = $pms[6]
* the row: the worst margin over the capacitances that the trim accepts at IPD (1 pF stands for none)
let reset_pm_worst_deg = vecmin(pmv)
let reset_pm_worst_deg = reset_pm_worst_deg*(reset_pm_worst_deg le reset_pm_1p_deg) + reset_pm_1p_deg*(reset_pm_worst_deg gt reset_pm_1p_deg)
print reset_pm_10p_deg reset_pm_20p_deg reset_pm_30p_deg reset_pm_40p_deg reset_pm_50p_deg reset_pm_1p_deg
print reset_ugf_10p_khz reset_ugf_50p_khz reset_max_cpd_pf reset_pm_worst_deg

* 10 pF with no photodiode current
alter IPD = 0
alter CPD = 10p
ac dec 100 10 100meg
let f = real(frequency)
let n = length(f)
let t = -v(sum)/v(inng)
let tdb = db(t)
let tph = cph(t)*180/pi
let c1 = vecmin(vector(n)*(tdb le 0) + (n-1)*(tdb gt 0))
let c1 = c1 + (c1 lt 1)
let c0 = c1 - 1
let fr = tdb[c0]/(tdb[c0] - tdb[c1] + 1e-12)
let reset_pm_10p_0na_deg = 180 + tph[c0] + fr*(tph[c1] - tph[c0])
let reset_pm_10p_0na_deg = reset_pm_10p_0na_deg - 360*(reset_pm_10p_0na_deg gt 180)
print reset_pm_10p_0na_deg
.endc
.end
