.subckt cmp VDDA VSSA INP INN COMP NBIAS PBIAS
* PREAMP
* W=4 L=2, 1.2 mV Vt sigma each, weak inversion at 100 nA
XM1 D INP S1 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 A INN S2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pedestal. Ip goes into S1 and out of S2, so the trip sits at V(INP) - V(INN) = 2*Ip*R =
* 2 x 100 nA x 125 kOhm = 25 mV, a bias copy times a poly resistor with no PTAT term. The resistors
* are equal, so the pair current drops out and only I*dR is left as offset.
XR1 S1 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
XR2 S2 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
XMIP S1 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN S2 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, two units
XMT T NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror load, Vsg 0.92 V at ss_cold (review L2), 16 um2 for about 2 mV of offset
XMPD D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPA A D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GAIN STAGE AND CLAMP
* MP7 sets the level A waits at, and with it the Vds of M2. At W/L = 2.9 its Vsg is 0.94 V at ss_cold
* and A sits within a few mV of D, so both pair devices keep 0.3 V of Vds there.
XMP7 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink, two units
XMN7 Y NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamp follower. It sources the pair's deficit into A below the trip and turns off as Y falls.
XMF VDDA Y A VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trip feedback, about 3 fF. As Y starts to fall, it pulls the mirror gate down and the extra mirror
* current lifts A. This outweighs the Miller charge that MP7 and MF return to A and cuts the delay on
* the de-integration ramp from about 200 ns to 60 ns. No DC flows in it, so the static threshold and
* offset are unchanged. Keep it under about 4 fF, because at 5 fF the trip at ss_cold already comes
* with the static threshold and a slower ramp would trip ahead of it.
XCF Y D sky130_fd_pr__cap_mim_m3_1 w=1 l=1.2 mult=1

* DETECTOR
* PMOS common source against one NBIAS unit, so it never draws more than 100 nA. Y waits only 0.3 V
* under VDDA at ff_hot, where a skewed inverter in this place doubled the block's current to 1 uA.
XMP8 Z Y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 Z NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XI2P ZB Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N ZB Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P COMP ZB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N COMP ZB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp
