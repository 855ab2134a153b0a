.subckt clamp VDDA VSSA SUM PBIAS NBIAS OVL
* CLAMP
* W=4 L=0.5: 21 uA at VDDA + 150 mV; L above minimum keeps its leakage off the short-channel tail
XMC VSSA PBIAS SUM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of the clamp, so OVN rises once the clamp carries about 400 nA
XMS OVN PBIAS SUM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one NBIAS unit, 100 nA
XMK OVN NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OVERLOAD FLAG
* L=1 keeps the crowbar current small while OVN moves slowly
XI1P OVB OVN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N OVB OVN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum length, pfet twice the nfet
XI2P OVL OVB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N OVL OVB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clamp
