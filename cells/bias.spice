.subckt bias VDDA VSSA PBIAS NBIAS VG2 VCASC UP
* BIAS
* 100 nA from iref; W=1 puts it in moderate inversion (Vsg about 0.6 V), so it keeps headroom at ss_cold
XMP0 PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the unit every NMOS tail copies (100 nA, Vgs about 0.5 V)
XMN0 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF a gate line: a 10 mV kick on NBIAS would move a tail by about 30 %
XC0 NBIAS VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XC1 VDDA PBIAS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1

* REFERENCE START-UP
* sense: 16 of the reference's unit cells on VG2, 13 nA once the reference is up
XMS H VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
* load: 13 PBIAS units in series, about 7.7 nA, so H falls once the unit current passes 60 % of its
* settled value; below 80 % the boost would still be on when the reference overshoots on VCASC's charge
XML1 H PBIAS L1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 L1 PBIAS L2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 L2 PBIAS L3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 L3 PBIAS L4 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 L4 PBIAS L5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 L5 PBIAS L6 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML7 L6 PBIAS L7 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8 L7 PBIAS L8 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9 L8 PBIAS L9 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML10 L9 PBIAS L10 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML11 L10 PBIAS L11 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML12 L11 PBIAS L12 VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML13 L12 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF from VDDA holds H high while PBIAS is still at VDDA after power-up; without it the sense's
* leakage left H low and UP high for the first 17 us at ff_hot
XCH VDDA H sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
* boost: 3 PBIAS units (300 nA) into VCASC, which feeds VG2 through the reference's cascode diode;
* 500 nA overshot the settled current by 140 % at tt before the sense let go
XMBS BS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* switch, off once UP is high; L=2 keeps its leakage into VCASC in the pA range at 70 C
XMBW VCASC UP BS VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to logic, UP high once H is low; the first inverter is long so that its crowbar current stays
* small while H moves slowly
XI1P HB H VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N HB H VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P UPB HB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N UPB HB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P UP UPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N UP UPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
