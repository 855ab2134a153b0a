.subckt pdsw VDDA VSSA IPD SUM VDUM PS PSB PD PDB
* isolation, 30 kOhm: its zero with the photodiode keeps the RESET follower stable
XRISO IPD PDI VSSA sky130_fd_pr__res_high_po w=0.35 l=30

* to SUM
* kept small: at 1.1 V it barely conducts (body effect), and it offsets part of the pfet's edge charge
XMN1 PDI PS SUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the current: 3.8 to 11.4 kOhm over the corners, small beside the resistor
XMP1 PDI PSB SUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* to VDUM
* same as XMN1, so that the charges at the two edges of a phase nearly cancel
XMN2 PDI PD VDUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMP1
XMP2 PDI PDB VDUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pdsw
