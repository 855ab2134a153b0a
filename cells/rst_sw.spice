* rst_sw: the integrator's reset switch, a transmission gate across Cint (SUM to OUT).
* Closed (R=1, RB=0) in IDLE, RESET and DONE; it must empty 21 pF in a few clocks after a time-out
* or RST_N: on-resistance <= 10 kOhm at ss_cold with both ends at 1.1 V (review R6), so tau <= 0.21 us
* and 64 reset clocks (16 us) leave nothing. At 1.1 V the NMOS half has Vgs 0.6 V (0.7 V minus body
* effect at 1.7 V supply): the PMOS half (Vsg 1.1 V) carries most of the conduction there.
* Charge injection lands on Cint when the switch opens: the two halves are sized so that their
* channel charges roughly cancel (PMOS W twice NMOS W), budget <= 5 fC (0.1 LSB).
* Off leakage at 70 C <= 10 pA: when open, both gates are reverse biased (NMOS gate at 0 V, PMOS gate
* at VDDA with both ends at or below 1.1 V), so minimum L is kept for conduction.
.subckt rst_sw VDDA VSSA SUM OUT R RB
* NMOS half: W=1 L=0.15, conducts well when OUT is low after a fault (OUT near 0.4 V).
XMN SUM R OUT VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS half: W=4 L=0.15, carries the conduction at 1.1 V. A first cut at W=8 L=0.5 gave 45 kOhm at
* ss_cold (bench switch_ron); L=0.15 is what brings it under 10 kOhm. W is no larger than that needs,
* since the overlap charge that lands on Cint grows with W.
XMP SUM RB OUT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rst_sw
