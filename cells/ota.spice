.subckt ota VDDA VSSA INP INN OUT NBIAS PBIAS
* FIRST STAGE
* W=8 L=4: moderate inversion, so the tail keeps 0.27 V at ss_cold; 32 um2 for 0.84 mV of pair offset
XM1 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 N1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, two NBIAS units (200 nA)
XM5 TAIL NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* W=20 L=1: Vsg 0.91 V at ss_cold (at most 0.95 V), 20 um2 for about 1.5 mV of load offset
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 N1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SECOND STAGE
* ten copies of the load at ten times its current: no systematic offset; eight left the reset loop
* 52 deg at ff_hot with 220 nA sunk
XM6 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
* ten NBIAS units, 1.0 uA, the most the stage sinks; L=4 stays saturated down to OUT = 0.3 V
XM7 OUT NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* COMPENSATION
* Rz 320 kOhm (about 6/gm6) puts Cc's zero near 0.3 MHz in the left half plane; 240 kOhm left the
* reset loop 4 deg short
XRZ N1 CZ VSSA sky130_fd_pr__res_high_po w=0.35 l=320
* Cc 2.05 pF sets gm1/Cc; bottom plate on the driven OUT
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1
.ends ota
