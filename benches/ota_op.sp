ota_op: OTA operating points in the integrator (OUT = 1.1 V idle, OUT = 0.45 V at 220 nA) and output-stage capability
* Each OTA has its own supply source at {vdd}, so that its current is read alone. Currents are read
* from a transient, averaged over 15..20 us, after the start-up has settled (never from .op).
*   A: start of INT / reset level: OUT = SUM = VCM, no input current. Cint's charge is a 0 V source.
*   B: end of INT at 110% of full scale: 220 nA flows into SUM, Cint holds 0.65 V (OUT = 0.45 V); the
*      OTA sinks the 220 nA. Cint's charge is a 0.65 V source (its value does not matter here).
*   C: sink capability: INN 50 mV above INP drives OUT low; OUT held at 0.3 V (bottom of the swing).
*   D: source capability: INN 50 mV below INP drives OUT high; OUT held at VDDA - 0.3 V (top).
* Printed for A and B: supply current, each pair device's Vds - Vdsat, the load's Vsg, OUT.
* The loop at the ends of the linear range (OUT = 0.3 V and VDDA - 0.3 V) is in ota_loop.
* Device parameters (@m...[vds], [vdsat]) name schematic devices: run with --schematic once the
* OTA is drawn.
VDD vdda 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias vg2 vcasc rdy bias
* the reference's gate lines at their settled levels, so that the start-up boost is off
VVG2 vg2 0 0.4
VVCASC vcasc 0 0.85
VCM vcm 0 1.1
* --- A: OUT = 1.1 V ----------------------------------------------------------------------------
VDDA_A vdd_a 0 {vdd}
Xa vdd_a 0 vcm suma outa nbias pbias ota
VCI_A suma outa 0
CPD_A suma 0 10p
* STAND-IN for the comparator's inputs (cells/cmp.spice is being written)
CCP_A outa 0 30f
CCN_A suma 0 30f
* --- B: OUT = 0.45 V, sinking 220 nA -----------------------------------------------------------
VDDA_B vdd_b 0 {vdd}
Xbb vdd_b 0 vcm sumb outb nbias pbias ota
VCI_B sumb outb 0.65
CPD_B sumb 0 10p
IPD_B 0 sumb pwl(0 0 1u 220n)
CCP_B outb 0 30f
CCN_B sumb 0 30f
* --- C: sink at OUT = 0.3 V ----------------------------------------------------------------------
VDDA_C vdd_c 0 {vdd}
VINC innc 0 1.15
Xc vdd_c 0 vcm innc outc nbias pbias ota
VOC outc 0 0.3
* --- D: source at OUT = VDDA - 0.3 V -------------------------------------------------------------
VDDA_D vdd_d 0 {vdd}
VIND innd 0 1.05
Xd vdd_d 0 vcm innd outd nbias pbias ota
VOD outd 0 {vdd-0.3}
.options method=gear reltol=1e-5
.control
let vdda_v = @VDD[dc]
print vdda_v
save i(vdda_a) i(vdda_b) i(voc) i(vod) v(vdd_a) v(vdd_b) v(outa) v(outb) v(suma) v(sumb) v(xa.d1) v(xbb.d1) v(xa.n1) v(xbb.n1)
save @m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xa.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xm4.msky130_fd_pr__pfet_01v8[gm]
save @m.xa.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xa.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbb.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xbb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbb.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xbb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 20u 0 50n
* supply currents, nA
meas tran ia avg i(vdda_a) from=15u to=20u
meas tran ib avg i(vdda_b) from=15u to=20u
let idd_a_na = -ia*1e9
let idd_b_na = -ib*1e9
print idd_a_na idd_b_na
* OUT and SUM where they settled
meas tran out_a_v avg v(outa) from=15u to=20u
meas tran out_b_v avg v(outb) from=15u to=20u
meas tran sum_b_v avg v(sumb) from=15u to=20u
print out_a_v out_b_v sum_b_v
* pair headroom, V: Vds - Vdsat of XM1 (INN side, mirror diode) and XM2 (INP side, first-stage output)
let hr1 = @m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let hr2 = @m.xa.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let hr1b = @m.xbb.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let hr2b = @m.xbb.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbb.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m1_hr_a_v avg hr1 from=15u to=20u
meas tran m2_hr_a_v avg hr2 from=15u to=20u
meas tran m1_hr_b_v avg hr1b from=15u to=20u
meas tran m2_hr_b_v avg hr2b from=15u to=20u
print m1_hr_a_v m2_hr_a_v m1_hr_b_v m2_hr_b_v
* PMOS load Vsg (review L2: at most 0.95 V at ss_cold)
let vsga = v(vdd_a) - v(xa.d1)
let vsgb = v(vdd_b) - v(xbb.d1)
meas tran load_vsg_a_v avg vsga from=15u to=20u
meas tran load_vsg_b_v avg vsgb from=15u to=20u
print load_vsg_a_v load_vsg_b_v
* output stage, nA: sink at OUT = 0.3 V and source at OUT = VDDA - 0.3 V (250 nA asked of each)
meas tran ic avg i(voc) from=15u to=20u
meas tran id avg i(vod) from=15u to=20u
let isink_na = -ic*1e9
let isource_na = id*1e9
print isink_na isource_na
* Random input offset, an ESTIMATE from the kit's Vth mismatch (per device: nfet 3.356 mV*um times the
* model's geometry factor 1.004 for W=8 L=4; pfet 5.856 mV*um) and this run's gm of pair and load:
*   sigma^2 = 2*(3.356*1.004/sqrt(8*4))^2 + 2*(5.856/sqrt(20*1)*gm4/gm2)^2   (budget 3 mV)
meas tran gm2 avg @m.xa.xm2.msky130_fd_pr__nfet_01v8[gm] from=15u to=20u
meas tran gm4 avg @m.xa.xm4.msky130_fd_pr__pfet_01v8[gm] from=15u to=20u
let load_gm_ratio = gm4/gm2
let offset_sigma_est_mv = sqrt(2*(3.356*1.004/sqrt(32))^2 + 2*(5.856/sqrt(20)*load_gm_ratio)^2)
print load_gm_ratio offset_sigma_est_mv
.endc
.end
