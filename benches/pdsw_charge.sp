pdsw_charge: charge that the photodiode gates put into SUM at the edges of PH_INT, SUM held at 1.1 V
* SUM is held by a 1.1 V source, as by an ideal OTA, and the source's current is integrated on 1 pF
* (1 mV a femtocoulomb), so the photodiode capacitance's share is counted as IPD settles back through
* the resistor. No photodiode current flows.
* Copy 1 is driven by the phase block: q_int_start_fc and q_int_end_fc enter SUM at the two edges of
* PH_INT, and q_net_fc is their sum, which the architecture holds to 5 fC.
* Copy 2 is driven by ideal lines in the same make-before-break order, 3 us apart, which splits each
* transition into its PS edge and its PD edge.
VDD vdda 0 {vdd}
VDUM vdum 0 1.1

* COPY 1, PHASE BLOCK
VINT phi 0 PWL(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
Xph vdda 0 0 phi 0 r rb ps psb pd pdb rs rsb rd rdb phase
* route to the switches, as in phase_overlap
CW1 ps 0 20f
CW2 psb 0 20f
CW3 pd 0 20f
CW4 pdb 0 20f
Xp1 vdda 0 ipd1 sum1 vdum ps psb pd pdb pdsw
CPD1 ipd1 0 10p
VSUM1 sum1 0 1.1
FQ1 0 q1 VSUM1 1
CQ1 q1 0 1p
* sets the DC level only (1 ms)
RQ1 q1 0 1g

* COPY 2, SEPARATE EDGES
* PS closes at 8 us, PD opens at 11 us, PD closes at 14 us and PS opens at 17 us, with ramps of
* 0.5 ns, about the phase block's own
VPS ps2 0 PWL(0 0 8u 0 8.0005u {vdd} 17u {vdd} 17.0005u 0)
VPSB psb2 0 PWL(0 {vdd} 8u {vdd} 8.0005u 0 17u 0 17.0005u {vdd})
VPD pd2 0 PWL(0 {vdd} 11u {vdd} 11.0005u 0 14u 0 14.0005u {vdd})
VPDB pdb2 0 PWL(0 0 11u 0 11.0005u {vdd} 14u {vdd} 14.0005u 0)
Xp2 vdda 0 ipd2 sum2 vdum ps2 psb2 pd2 pdb2 pdsw
CPD2 ipd2 0 10p
VSUM2 sum2 0 1.1
FQ2 0 q2 VSUM2 1
CQ2 q2 0 1p
RQ2 q2 0 1g

.control
set num_threads=1
save v(vdda) v(q1) v(q2)

* The default chgtol (10 fC) would let a sub-femtocoulomb charge go astray, and a step above 0.2 ns
* moves the phase-driven total by 0.03 fC.
option chgtol=1e-17
tran 0.2n 20u
meas tran vdda_v find v(vdda) at=0.5u

* CHARGE, each reading 3 us after the edge before it (8 time constants of IPD)
let charge1 = 1p*v(q1)
let charge2 = 1p*v(q2)
meas tran q1_0 find charge1 at=0.9u
meas tran q1_1 find charge1 at=3.9u
meas tran q1_2 find charge1 at=6.9u
meas tran q2_0 find charge2 at=7.9u
meas tran q2_1 find charge2 at=10.9u
meas tran q2_2 find charge2 at=13.9u
meas tran q2_3 find charge2 at=16.9u
meas tran q2_4 find charge2 at=19.9u
let q_int_start_fc = (q1_1 - q1_0)*1e15
let q_int_end_fc = (q1_2 - q1_1)*1e15
let q_net_fc = (q1_2 - q1_0)*1e15
let q_ps_close_fc = (q2_1 - q2_0)*1e15
let q_pd_open_fc = (q2_2 - q2_1)*1e15
let q_pd_close_fc = (q2_3 - q2_2)*1e15
let q_ps_open_fc = (q2_4 - q2_3)*1e15
let q_split_net_fc = (q2_4 - q2_0)*1e15
print q_int_start_fc q_int_end_fc q_net_fc
print q_ps_close_fc q_pd_open_fc q_pd_close_fc q_ps_open_fc q_split_net_fc

.endc
.end
