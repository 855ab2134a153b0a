* pdsw: photodiode steering, two transmission gates from IPD to SUM (integration) and to VDUM
* (every other phase), driven make-before-break by the phase block so that the photodiode always has
* a path and its 10 pF never charges away from 1.1 V.
* The current is at most 220 nA, so 20 kOhm costs 4.4 mV of IPD movement: small devices suffice, and
* small devices keep the injected charge (which lands on Cint through SUM) low. Both gates are the
* same size so that the charge injected into SUM at the INT edge and the charge at the DEINT edge
* (both land at SUM) nearly cancel: budget of the mismatch between phases <= 5 fC.
.subckt pdsw VDDA VSSA IPD SUM VDUM PS PSB PD PDB
* IPD to SUM, on during INT.
XMN1 IPD PS SUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 IPD PSB SUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IPD to VDUM, on outside INT.
XMN2 IPD PD VDUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 IPD PDB VDUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pdsw
