charge: charge into SUM at the reset's opening and at the INT to DEINT edge, and SUM's leakage in INT
* adc_top with its phase lines driven by sources on the controller's sequence, no input current, GAIN 26.
* The reset opens at 10 us after an 8 us settling window with the photodiode on SUM; INT lasts 20 us;
* DEINT starts at 30 us. Qint = Cint * (SUM - OUT) + Cpd * (IPD - IPD at 10 us) is the charge that has
* entered SUM since the reset opened.
*   q_rst_fc   Qint's line over 14..28 us extrapolated to 10 us, less Qint just before the reset opens
*   leak_pa    that line's slope
*   q_edge_fc  Cint * (SUM - OUT) on its DEINT line over 30.8..32 us extrapolated to 30 us, less its value
*              just before the edge (the photodiode's charge leaves with it, and the model counts that)
* The DEINT line ends before OUT - SUM reaches the pedestal, so the comparator's decision stays out of it.
* Cint is read from a second MIM of the same size by a one-point .ac.
.param vdd=1.8
.include $ROOT/cells/adc_top.spice
VDDA vdda 0 {vdd}
VCM vcm 0 1.1
VDUM vdum 0 1.1
IBIAS vdda ibias 1u
IPD 0 ipd 0
CPD ipd 0 10p
Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp ovl adc_top

* GAIN 26
VG0 g0 0 0
VG1 g1 0 {vdd}
VG2 g2 0 0
VG3 g3 0 {vdd}
VG4 g4 0 {vdd}
VG5 g5 0 0

* PHASE LINES
VPHR phr 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)
VPHI phi 0 PWL(0 0 2u 0 2.001u {vdd} 30u {vdd} 30.001u 0)
VPHD phd 0 PWL(0 0 30u 0 30.001u {vdd})

* CINT ALONE
VCX cx 0 dc 0 ac 1
XCX cx 0 sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5 mult=1

.control
set num_threads=1
ac lin 1 1k 1k
let cint = -imag(i(VCX))/(2*pi*1k)
set cint_f = $&cint
let cint_pf = cint*1e12
print cint_pf

* Values are read off a uniform 5 ns grid by index, so that no measure can fail and leave a stale value.
tran 5n 32u 0 5n
linearize v(xtop.sum) v(xtop.out) v(ipd)
let vc = v(xtop.sum) - v(xtop.out)
let qint = $cint_f*vc + 10p*(v(ipd) - v(ipd)[1998])
let pre_rst = qint[1998]
let leak = (qint[5600] - qint[2800])/14u
let q_rst = qint[2800] - leak*4u - pre_rst
let deint_slope = (vc[6400] - vc[6160])/1.2u
let q_edge = $cint_f*(vc[6160] - deint_slope*0.8u - vc[5998])
let q_rst_fc = q_rst*1e15
let leak_pa = leak*1e12
let q_edge_fc = q_edge*1e15
let deint_na = -deint_slope*$cint_f*1e9
let vc_edge_mv = vc[5998]*1000
print q_rst_fc leak_pa q_edge_fc deint_na vc_edge_mv
.endc
.end
