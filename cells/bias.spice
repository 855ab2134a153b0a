* bias: bias distribution for the OTA and comparator tails.
* The reference block (iref) sinks a 100 nA copy of IBIAS out of PBIAS. The PMOS diode here turns
* it into the gate voltage PBIAS; one PMOS copy feeds the NMOS diode that sets NBIAS. Tails mirror
* NBIAS or PBIAS with unit devices of exactly this size (W=1 L=4), so a tail of k units carries
* k x 100 nA. The reference's own gate node never reaches a tail (architecture: tails kept off it).
* Own current: the 100 nA NBIAS branch (the 100 nA PBIAS branch is counted by iref as its copy).
.subckt bias VDDA VSSA PBIAS NBIAS
* PMOS diode, 100 nA from iref. L=4 for output resistance and matching of the PMOS tails;
* W=1 puts 100 nA in moderate inversion (Vsg about 0.6 V at tt), so it keeps headroom at ss_cold.
XMP0 PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 nA copy into the NBIAS diode.
XMP1 NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS diode, the unit that every NMOS tail copies (W=1 L=4 at 100 nA, Vgs about 0.5 V at tt).
XMN0 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Decoupling: 0.5 pF MIM on each gate line keeps switching kicks from the steering gates out of
* the tails (a 10 mV kick on NBIAS would move a tail by about 30%).
XC0 NBIAS VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XC1 VDDA PBIAS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
.ends bias
