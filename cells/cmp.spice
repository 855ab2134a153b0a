.subckt cmp VDDA VSSA INP INN COMP NBIAS PBIAS
* PREAMP
* 1.2 mV Vt sigma each, weak inversion at 100 nA
XM1 D INP S1 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 A INN S2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PEDESTAL
* 2 x 100 nA x 125 kOhm = 25 mV
XR1 S1 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
XR2 S2 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
* one PBIAS unit into S1
XMIP S1 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one NBIAS unit out of S2
XMIN S2 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, two NBIAS units
XMT T NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* Vsg 0.92 V at ss_cold, 16 um2 for about 2 mV of offset
XMPD D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPA A D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GAIN STAGE AND CLAMP
* Vsg 0.94 V at ss_cold, so the pair keeps 0.3 V of Vds
XMP7 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink, two NBIAS units
XMN7 Y NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp follower, minimum size
XMF VDDA Y A VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRIP FEEDBACK
* accumulation pfet in a well of its own on D, about 8 fF with the drawn wiring
XCF D Y D D sky130_fd_pr__pfet_01v8 w=1 l=1.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DETECTOR
* starved by one NBIAS unit, never above 100 nA
XMP8 Z Y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 Z NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XI2P ZB Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N ZB Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P COMP ZB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N COMP ZB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp
