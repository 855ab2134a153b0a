* clamp: bounds SUM just above VDDA when the photodiode current exceeds what the OTA can sink (up to
* 10 uA over range, against the OTA's 1 uA), and tells the controller (OVL) while it conducts. The
* PMOS have their gates on PBIAS, one bias diode's Vsg below VDDA, so they conduct only once SUM
* nears VDDA: 10 uA at VDDA + 80 mV at every corner, and about 1 pA at VCM +- 50 mV and 70 C.
.subckt clamp VDDA VSSA SUM PBIAS NBIAS OVL
* W=4 L=0.5: 21 uA at VDDA + 150 mV; L above minimum keeps its leakage off the short-channel tail
XMC VSSA PBIAS SUM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense: a quarter of the clamp against one NBIAS unit (100 nA), so OVN rises once the clamp carries
* about 400 nA, with SUM near VDDA and far from its 1.1 V
XMS OVN PBIAS SUM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK OVN NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two inverters to logic; the first is long so that its crowbar current stays small while OVN moves
XI1P OVB OVN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N OVB OVN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P OVL OVB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N OVL OVB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clamp
