ota_step: closed integrator (reset open), 10 nA step into SUM and 1 mV step on VCM; overshoots and the phase margin they imply
* Review R3's transient check of ota_loop. Two copies of the integrator of INT: Cint = 21 pF from SUM
* to OUT, Cpd = 10 pF at SUM, the comparator's input at OUT. An ideal reset switch holds OUT = SUM until
* 2 us and opens (no charge injection: the real rst_sw is judged in its own bench). Both start at the
* operating point of ota_loop (OUT = SUM = VCM, no load current), so that they look at its loop.
*
* A: 10 nA steps into SUM at 5 us (what the photodiode does at the start of INT).
*    With the OTA as a gain A alone, OUT = -(Iin/(s*Cint)) * T/(1+T), so -dOUT/dt would be Iin/Cint
*    times the closed loop's step response. But the current enters at SUM and part of it runs
*    through Cint straight into the OTA's output impedance: OUT first steps up, and the slope's
*    recovery overshoots by more than the closed loop alone would. overshoot_pct is that slope's
*    overshoot (read exactly, as the current of an ideal 1 pF capacitor on a copy of OUT);
*    sum_overshoot_pct and sum_err_mv describe SUM's excursion (the error that sits on Cpd).
* B: VCM steps by 1 mV at 5 us. SUM follows with exactly T/(1+T), T being ota_loop's loop gain (the
*    same loop broken at the same gate), so its overshoot maps to a phase margin for a two-pole loop:
*      zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2),  PM = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2)).
*    No overshoot means PM >= 76.3 deg in that model. This is the figure to compare with ota_loop.
VDD vdda 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias vg2 vcasc rdy bias
* the reference's gate lines at their settled levels, so that the start-up boost is off
VVG2 vg2 0 0.4
VVCASC vcasc 0 0.85
VCM vcm 0 1.1
* --- A: current step -----------------------------------------------------------------------------
Xota vdda 0 vcm sum out nbias pbias ota
* Cint, bottom plate on OUT
XCI sum out cint
* photodiode: capacitance and a 10 nA step (the value is repeated in cint_pf below)
CPD sum 0 10p
IPD 0 sum pwl(0 0 5u 0 5.001u 10n)
* STAND-IN for the comparator's inputs (cells/cmp.spice is being written): 30 fF at OUT and at SUM
CCMPP out 0 30f
CCMPN sum 0 30f
SRST out sum rst 0 swrst
* slope probe: I(VSL) = 1 pF * dOUT/dt
ESL sl 0 out 0 1
CSL sl slm 1p
VSL slm 0 0
* --- B: 1 mV step on VCM ---------------------------------------------------------------------------
VCMB vcmb 0 pwl(0 1.1 5u 1.1 5.001u 1.101)
XotaB vdda 0 vcmb sumb outb nbias pbias ota
XCIB sumb outb cint
CPDB sumb 0 10p
CCMPPB outb 0 30f
CCMPNB sumb 0 30f
SRSTB outb sumb rst 0 swrst
* --- the reset, open from 2 us --------------------------------------------------------------------
.model swrst sw vt=0.5 vh=0.1 ron=10k roff=1e15
VRST rst 0 pwl(0 1 2u 1 2.001u 0)
.options method=gear reltol=1e-5 abstol=1e-16 vntol=1e-9
.control
let vdda_v = @VDD[dc]
print vdda_v
save v(out) v(sum) i(vsl) v(sumb)
tran 5n 45u 0 20n
* A: falling slope of OUT in mV/us; final value as the mean over 30..45 us, after settling
let slope = -i(vsl)/1e-12/1e3
meas tran slope_fin_mvus avg slope from=30u to=45u
meas tran slope_pk_mvus max slope from=5u to=30u
let overshoot_pct = 100*(slope_pk_mvus - slope_fin_mvus)/slope_fin_mvus
meas tran sum0 find v(sum) at=4.9u
meas tran sum_pk max v(sum) from=5u to=30u
meas tran sum_fin avg v(sum) from=30u to=45u
let sum_err_mv = 1000*(sum_fin - sum0)
let sum_overshoot_pct = 100*(sum_pk - sum_fin)/(sum_fin - sum0)
* the charge balance: Iin/slope must give Cint back (a check of the bench)
let cint_pf = 10e-9/(slope_fin_mvus*1e3)*1e12
print overshoot_pct sum_overshoot_pct sum_err_mv slope_fin_mvus cint_pf
* B: SUM's step response to VCM
meas tran sb0 find v(sumb) at=4.9u
meas tran sb_pk max v(sumb) from=5u to=30u
meas tran sb_fin avg v(sumb) from=30u to=45u
let vcm_step_overshoot_pct = 100*(sb_pk - sb_fin)/(sb_fin - sb0)
print vcm_step_overshoot_pct
if vcm_step_overshoot_pct > 0.1
  let os = vcm_step_overshoot_pct/100
  let zeta = -ln(os)/sqrt(pi^2 + ln(os)^2)
  let pm_implied_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  print zeta pm_implied_deg
else
  echo "VCM step: no overshoot (under 0.1 %): the implied phase margin is at least 76 deg"
end
.endc
.end
