phase_overlap: make-before-break overlap of the steering drives, at the gate levels where the 1.1 V switches conduct
VDD vdda 0 {vdd}

* PHASE LINES
VRST phr 0 0
VINT phi 0 PWL(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
VDE phd 0 PWL(0 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)
Xph vdda 0 phr phi phd r rb ps psb pd pdb rs rsb rd rdb phase

* SWITCH LOADS
Xr vdda 0 s1 o1 r rb rst_sw
V1 s1 0 1.1
V2 o1 0 1.1
Xp vdda 0 ipd s1 s1 ps psb pd pdb pdsw
IP ipd 0 0
* iref's output gates
XQSN x1 rs s1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQSP x1 rsb s1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQDN x1 rd s1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQDP x1 rdb s1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
VX x1 0 1.1
* Each steering line also carries its route to the switches, taken as 20 fF until the macro is extracted.
CW1 ps 0 20f
CW2 psb 0 20f
CW3 pd 0 20f
CW4 pdb 0 20f
CW5 rs 0 20f
CW6 rsb 0 20f
CW7 rd 0 20f
CW8 rdb 0 20f

* CONDUCTION LEVELS
* One copy of each steering device (pdsw, and iref's output gates) with both ends at 1.1 V and
* 10 mV across, its gate swept from VSSA to VDDA.
VSW sw 0 0
BG g 0 V=v(sw)*v(vdda)
VHI hi 0 1.11
XLNP hi g lnp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP hi g lpp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNR hi g lnr 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLPR hi g lpr vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
VLNP lnp 0 1.1
VLPP lpp 0 1.1
VLNR lnr 0 1.1
VLPR lpr 0 1.1

.control
dc VSW 0 1 0.0005
let gn_pd = i(VLNP)/10m
let gp_pd = i(VLPP)/10m
let gn_ref = i(VLNR)/10m
let gp_ref = i(VLPR)/10m
let gn_pd_on = vecmax(gn_pd)
let gp_pd_on = vecmax(gp_pd)
let gn_ref_on = vecmax(gn_ref)
let gp_ref_on = vecmax(gp_ref)
let nfet_share_pd = gn_pd_on/(gn_pd_on + gp_pd_on)
let nfet_share_ref = gn_ref_on/(gn_ref_on + gp_ref_on)
print nfet_share_pd nfet_share_ref

* A device counts as conducting once it alone passes a tenth of its gate's full on-conductance. The
* reference gate then still carries 228 nA with about 50 mV across it at tt, and below that level the
* conductance falls by a decade for about every 160 mV of gate.
let g_pd_level = 0.1*(gn_pd_on + gp_pd_on)
let g_ref_level = 0.1*(gn_ref_on + gp_ref_on)
meas dc level_p_pd_v find v(g) when gp_pd=$&g_pd_level cross=1
meas dc level_p_ref_v find v(g) when gp_ref=$&g_ref_level cross=1
set lp_pd = $&level_p_pd_v
set lp_ref = $&level_p_ref_v

* An nfet that reaches its level only within 50 mV of VDDA is left out, because the tail of its edge
* may never cross it. Leaving an nfet out only shortens the overlap.
let n_top = vecmax(v(vdda)) - 0.05
set n_pd = 0
set n_ref = 0
if gn_pd_on > g_pd_level
  meas dc level_n_pd_v find v(g) when gn_pd=$&g_pd_level cross=1
  if level_n_pd_v < n_top
    set n_pd = 1
    set ln_pd = $&level_n_pd_v
  end
end
if gn_ref_on > g_ref_level
  meas dc level_n_ref_v find v(g) when gn_ref=$&g_ref_level cross=1
  if level_n_ref_v < n_top
    set n_ref = 1
    set ln_ref = $&level_n_ref_v
  end
end

tran 0.02n 700n
meas tran vdda_v find v(vdda) at=50n

* EDGES
* A path starts to conduct at the first of its two devices to pass its level and stops at the last.
* Rising phase line: the to-SUM path starts, the to-VDUM path stops; falling, the other way. Each
* edge is searched from its own input edge on, so that a kick from an earlier edge is not taken for it.
meas tran pd_on_r when v(psb)=$lp_pd fall=1 td=99n
meas tran pd_off_r when v(pdb)=$lp_pd rise=1 td=99n
meas tran pd_on_f when v(pdb)=$lp_pd fall=1 td=299n
meas tran pd_off_f when v(psb)=$lp_pd rise=1 td=299n
meas tran ref_on_r when v(rsb)=$lp_ref fall=1 td=399n
meas tran ref_off_r when v(rdb)=$lp_ref rise=1 td=399n
meas tran ref_on_f when v(rdb)=$lp_ref fall=1 td=599n
meas tran ref_off_f when v(rsb)=$lp_ref rise=1 td=599n
if $n_pd > 0
  meas tran pdn_on_r when v(ps)=$ln_pd rise=1 td=99n
  meas tran pdn_off_r when v(pd)=$ln_pd fall=1 td=99n
  meas tran pdn_on_f when v(pd)=$ln_pd rise=1 td=299n
  meas tran pdn_off_f when v(ps)=$ln_pd fall=1 td=299n
  if pdn_on_r < pd_on_r
    let pd_on_r = pdn_on_r
  end
  if pdn_off_r > pd_off_r
    let pd_off_r = pdn_off_r
  end
  if pdn_on_f < pd_on_f
    let pd_on_f = pdn_on_f
  end
  if pdn_off_f > pd_off_f
    let pd_off_f = pdn_off_f
  end
end
if $n_ref > 0
  meas tran refn_on_r when v(rs)=$ln_ref rise=1 td=399n
  meas tran refn_off_r when v(rd)=$ln_ref fall=1 td=399n
  meas tran refn_on_f when v(rd)=$ln_ref rise=1 td=599n
  meas tran refn_off_f when v(rs)=$ln_ref fall=1 td=599n
  if refn_on_r < ref_on_r
    let ref_on_r = refn_on_r
  end
  if refn_off_r > ref_off_r
    let ref_off_r = refn_off_r
  end
  if refn_on_f < ref_on_f
    let ref_on_f = refn_on_f
  end
  if refn_off_f > ref_off_f
    let ref_off_f = refn_off_f
  end
end

* OVERLAPS
let overlap_pd_rise_ns = (pd_off_r - pd_on_r)*1e9
let overlap_pd_fall_ns = (pd_off_f - pd_on_f)*1e9
let overlap_ref_rise_ns = (ref_off_r - ref_on_r)*1e9
let overlap_ref_fall_ns = (ref_off_f - ref_on_f)*1e9
let overlap_min_ns = overlap_pd_rise_ns
if overlap_pd_fall_ns < overlap_min_ns
  let overlap_min_ns = overlap_pd_fall_ns
end
if overlap_ref_rise_ns < overlap_min_ns
  let overlap_min_ns = overlap_ref_rise_ns
end
if overlap_ref_fall_ns < overlap_min_ns
  let overlap_min_ns = overlap_ref_fall_ns
end
print overlap_pd_rise_ns overlap_pd_fall_ns overlap_ref_rise_ns overlap_ref_fall_ns overlap_min_ns
.endc
.end
