switch_ron: on-resistance of the reset switch and the photodiode gates at 1.1 V, and the reset switch emptying 21 pF from 1 V (review R6)
VDD vdda 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
* reset switch: 1 uA forced through, both ends near 1.1 V
Xr vdda 0 a1 b1 on off rst_sw
V1 a1 0 1.1
I1 b1 0 -1u
* photodiode gates: IPD->SUM closed, IPD->VDUM open; 220 nA through
Xp vdda 0 ipd sum vdum on off off on pdsw
VS sum 0 1.1
VD vdum 0 1.1
IP ipd 0 -220n
* pdsw's isolation resistor alone, the rest of ron_pd being its gate
XRI ri ra 0 sky130_fd_pr__res_high_po w=0.35 l=30
VRA ra 0 1.1
IRI 0 ri 220n
* discharge: 21 pF charged to 1 V across the switch, one side held at 1.1 V
Xr2 vdda 0 s2 o2 ph phb rst_sw
VS2 s2 0 1.1
C2 o2 s2 21p
VPH ph 0 PWL(0 0 1u 0 1.001u {vdd})
VPHB phb 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
.ic v(o2)=0.1
.control
let vdda_v = @VDD[dc]
print vdda_v
tran 2n 4u
let ron_rst_kohm = (v(b1)-1.1)/1u/1e3
let ron_pd_kohm = (v(ipd)-1.1)/220n/1e3
meas tran ron_rst_kohm_t find ron_rst_kohm at=0.5u
meas tran ron_pd_kohm_t find ron_pd_kohm at=0.5u
meas tran v_iso find v(ri) at=0.5u
let r_iso_kohm = (v_iso-1.1)/220n/1e3
print r_iso_kohm
meas tran v_after_8clk find v(o2) at=3u
let resid_mv = abs(v_after_8clk - 1.1)*1000
print resid_mv
* resid_mv: what is left on 21 pF 8 clocks (2 us) after the switch closes on 1 V
.endc
.end
