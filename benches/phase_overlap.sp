phase_overlap: make-before-break overlap of the steering drives, loaded by the switches they drive
VDD vdda 0 {vdd}
VRST phr 0 0
VINT phi 0 0
VDE phd 0 PWL(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0)
Xph vdda 0 phr phi phd r rb ps psb pd pdb rs rsb rd rdb phase
* loads: the reset switch, the photodiode gates and a reference-steering-sized pair of gates
Xr vdda 0 s1 o1 r rb rst_sw
V1 s1 0 1.1
V2 o1 0 1.1
Xp vdda 0 ipd s1 s1 ps psb pd pdb pdsw
IP ipd 0 0
Xq vdda 0 iq s1 s1 rs rsb rd rdb pdsw
IQ iq 0 0
.control
let vdda_v = @VDD[dc]
print vdda_v
tran 0.05n 600n
meas tran t_son_up when v(rs)=0.9 rise=1
meas tran t_don_dn when v(rd)=0.9 fall=1
meas tran t_son_dn when v(rs)=0.9 fall=1
meas tran t_don_up when v(rd)=0.9 rise=1
let overlap_rise_ns = (t_don_dn - t_son_up)*1e9
let overlap_fall_ns = (t_son_dn - t_don_up)*1e9
print overlap_rise_ns overlap_fall_ns
.endc
.end
