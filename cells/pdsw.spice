* pdsw: photodiode steering. Two transmission gates from IPD, one to SUM (PS/PSB: the settling window
* at the end of RESET, and INT) and one to VDUM (PD/PDB: every other phase), driven make-before-break
* by the phase block so that the photodiode always has a path.
.subckt pdsw VDDA VSSA IPD SUM VDUM PS PSB PD PDB
* Isolation resistor, 30 kOhm in series with the photodiode's capacitance. In RESET the OTA follows
* through the reset switch with that capacitance on its output; the resistor's zero keeps the loop
* at 62 deg or more for 10 to 50 pF at IPD (ota_reset_loop), and it settles 50 pF in 2 us.
XRISO IPD PDI VSSA sky130_fd_pr__res_high_po w=0.35 l=30
* to SUM. 220 nA at most, so small gates suffice; small gates also keep the charge they inject into
* SUM low. Both gates are the same size, so the charges at the two edges of each phase nearly cancel.
XMN1 PDI PS SUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 PDI PSB SUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* to VDUM
XMN2 PDI PD VDUM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PDI PDB VDUM VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pdsw
