iref_out: output resistance at SUM and the charge of each steering event, GAIN 32
* IBIAS 1 uA ideal from VDDA, the bias block loads the PBIAS copy, VDUM held at 1.1 V.
* 1) .dc: SUM swept 1.0..1.2 V with RS=1: rout_gohm = 0.2 V / change of the sink current.
* 2) .tran: the reference starts on VDUM (RD=1); at 2 us it is steered to SUM and at 66 us back, each
*    time make-before-break with 5 ns of overlap (1 ns edges), as the phase block drives the gates.
*    The current into SUM is integrated around each edge and compared with its DC value times the
*    nominal on-time (edges taken at the middle of the overlap): q_on_fc and q_off_fc are the charge
*    errors of the two events, q_step_fc the larger magnitude, q_window_fc the net error of one window.
VDD vdda 0 {vdd}
IIB vdda ibias 1u
Xb vdda 0 pbb nbias vg2 vcasc rdy bias
VPB pbb pbi 0
VS sum 0 1.1
VD vdum 0 1.1
VG5 g5 0 {vdd}
VG4 g4 0 0
VG3 g3 0 0
VG2 g2 0 0
VG1 g1 0 0
VG0 g0 0 0
VRS  rs  0 PWL(0 0 2u 0 2.001u {vdd} 66.005u {vdd} 66.006u 0)
VRSB rsb 0 PWL(0 {vdd} 2u {vdd} 2.001u 0 66.005u 0 66.006u {vdd})
VRD  rd  0 PWL(0 {vdd} 2.005u {vdd} 2.006u 0 66u 0 66.001u {vdd})
VRDB rdb 0 PWL(0 0 2.005u 0 2.006u {vdd} 66u {vdd} 66.001u 0)
XI vdda 0 ibias pbi sum vdum g0 g1 g2 g3 g4 g5 rs rsb rd rdb vg2 vcasc iref
.options reltol=1e-5 abstol=1e-15 chgtol=1e-19
.control
let vdda_v = @VDD[dc]
print vdda_v
* --- output resistance: RS held on for the .dc
alter VRS pwl = [ 0 1.8 1 1.8 ]
alter VRSB pwl = [ 0 0 1 0 ]
alter VRD pwl = [ 0 0 1 0 ]
alter VRDB pwl = [ 0 1.8 1 1.8 ]
dc VS 1.0 1.2 0.01
let isum = -i(VS)
let rout_gohm = 0.2 / (isum[20] - isum[0]) / 1e9
let rout_local_gohm = 0.02 / (isum[11] - isum[9]) / 1e9
let idc_na = isum[10]*1e9
print rout_gohm rout_local_gohm idc_na
reset
* --- steering transient
tran 2n 68u 0 20n
let isumt = -i(VS)
meas tran iavg AVG isumt from=20u to=50u
meas tran qa INTEG isumt from=1.5u to=12u
meas tran qb INTEG isumt from=56u to=68u
let q_on_fc = (qa - iavg*(12u - 2.0035u))*1e15
let q_off_fc = (qb - iavg*(66.0035u - 56u))*1e15
let q_window_fc = q_on_fc + q_off_fc
let q_step_fc = max(abs(q_on_fc), abs(q_off_fc))
let iavg_na = iavg*1e9
print iavg_na q_on_fc q_off_fc q_step_fc q_window_fc
.endc
.end
