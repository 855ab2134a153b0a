charge: charge into SUM at the reset's opening and at the INT to DEINT edge, and SUM's leakage in INT
* adc_top with its phase lines driven by sources on the controller's sequence, no input current, GAIN 26.
* The reset opens at 4 us after a 3 us settling window with the photodiode on SUM; INT lasts 10 us;
* DEINT starts at 14 us. Qint = Cint * (SUM - OUT) + Cpd * (IPD - IPD at 4 us) is the charge that has
* entered SUM since the reset opened.
*   q_rst_fc   Qint's line over 6..13 us extrapolated to 4 us, less Qint just before the reset opens
*   leak_pa    that line's slope
*   q_edge_fc  Cint * (SUM - OUT) on its DEINT line over 14.8..16 us extrapolated to 14 us, less its value
*              just before the edge (the photodiode's charge leaves with it, and the model counts that)
* The DEINT line ends before OUT - SUM reaches the pedestal, so the comparator's decision stays out of it.
* Cint is read from a second cint cell by a one-point .ac.
.include $ROOT/cells/adc_top.spice
VDDA vdda 0 {vdd}
VCM vcm 0 1.1
VDUM vdum 0 1.1
IBIAS vdda ibias 1u
IPD 0 ipd 0
CPD ipd 0 10p
Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp ovl rdy shi adc_top

* GAIN 26
VG0 g0 0 0
VG1 g1 0 {vdd}
VG2 g2 0 0
VG3 g3 0 {vdd}
VG4 g4 0 {vdd}
VG5 g5 0 0

* PHASE LINES
VPHR phr 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
VPHI phi 0 PWL(0 0 1u 0 1.001u {vdd} 14u {vdd} 14.001u 0)
VPHD phd 0 PWL(0 0 14u 0 14.001u {vdd})

* CINT ALONE
VCX cx 0 dc 0 ac 1
XCX cx 0 cint

.control
set num_threads=1
let vdda_v = @VDDA[dc]
print vdda_v
ac lin 1 1k 1k
let cint = -imag(i(VCX))/(2*pi*1k)
set cint_f = $&cint
let cint_pf = cint*1e12
print cint_pf

* Values are read off a uniform 5 ns grid by index, so that no measure can fail and leave a stale value.
tran 5n 16u 0 5n
linearize v(xtop.sum) v(xtop.out) v(ipd)
let vc = v(xtop.sum) - v(xtop.out)
let qint = $cint_f*vc + 10p*(v(ipd) - v(ipd)[798])
let pre_rst = qint[798]
let leak = (qint[2600] - qint[1200])/7u
let q_rst = qint[1200] - leak*2u - pre_rst
let deint_slope = (vc[3200] - vc[2960])/1.2u
let q_edge = $cint_f*(vc[2960] - deint_slope*0.8u - vc[2798])
let q_rst_fc = q_rst*1e15
let leak_pa = leak*1e12
let q_edge_fc = q_edge*1e15
let deint_na = -deint_slope*$cint_f*1e9
let vc_edge_mv = vc[2798]*1000
print q_rst_fc leak_pa q_edge_fc deint_na vc_edge_mv
.endc
.end
