bias_op: bias block with an ideal 100 nA sink at PBIAS; prints the two gate voltages, the copies and UP
VDD vdda 0 {vdd}
IBX pbias 0 100n
Xb vdda 0 pbias nbias vg2 vcasc up bias
* the reference's gate lines at their settled levels, so that the start-up boost is off
VVG2 vg2 0 0.4
VVCASC vcasc 0 0.85
* a 4-unit NMOS tail and a 2-unit PMOS source as loads, as the blocks use them
XMT t nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=4
VT t 0 0.6
XMS s pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=2
VS s 0 1.1
.control
let vdda_v = @VDD[dc]
print vdda_v
op
let vnbias=v(nbias)
let vpbias=v(pbias)
print vnbias vpbias
let itail_na = -i(VT)*1e9
let isrc_na = i(VS)*1e9
print itail_na isrc_na
let up_v = v(up)
print up_v
.endc
.end
