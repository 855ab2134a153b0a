* rst_sw: the integrator's reset switch, a transmission gate across Cint (SUM to OUT), closed while
* R=1, RB=0 (IDLE, RESET and DONE).
.subckt rst_sw VDDA VSSA SUM OUT R RB
* NMOS half: W=1 L=0.15, conducts when OUT is low after a fault (OUT near 0.4 V)
XMN SUM R OUT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS half: W=4 L=0.15 carries the conduction at 1.1 V, where the NMOS has little gate drive: 5.9 kOhm
* at ss_cold (limit 10 kOhm), so 21 pF empties with tau 0.12 us. W=8 L=0.5 gave 45 kOhm there. W is no
* larger than that needs, since the overlap charge that lands on Cint grows with it.
XMP SUM RB OUT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rst_sw
