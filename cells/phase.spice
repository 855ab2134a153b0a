* phase: gate drives for the three switch groups, from the controller's phase lines.
*   PH_RST   -> R/RB    reset switch (rst_sw), closed while PH_RST = 1
*   PH_INT   -> PS/PSB  photodiode to SUM while PH_INT = 1,  PD/PDB photodiode to VDUM otherwise
*   PH_DEINT -> RS/RSB  reference to SUM while PH_DEINT = 1, RD/RDB reference to VDUM otherwise
* Steering pairs are make-before-break (charge-pump-style steering): the gate that is turning on
* switches at the input edge, the gate that is turning off follows a delayed copy XD of the input,
* so both are on for the delay at each edge and never both off:
*   to-SUM on  = X or XD         (rises with X, falls with XD)
*   to-VDUM on = not (X and XD)  (falls with XD, rises with not X)
* The delay line is four starved inverters (L = 2 um): a few ns at tt, which is small against the
* 250 ns clock and large against the switches' own edges.
* All static CMOS on VDDA; it draws only dynamic current.

* Inverter, minimum-size, for the drive outputs (each drives at most 2 gates of a few um).
.subckt phase_inv VDDA VSSA A Y
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_inv

* Slow inverter for the delay line: L = 2 um gives about 1 ns a stage.
.subckt phase_dly VDDA VSSA A Y
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_dly

* Two-input NOR and NAND, minimum-size series stacks doubled in width.
.subckt phase_nor2 VDDA VSSA A B Y
XMP1 M A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 Y B M VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_nor2

.subckt phase_nand2 VDDA VSSA A B Y
XMP1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 Y A M VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 M B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_nand2

* One make-before-break pair: X in; SON/SONB (to-SUM gate), DON/DONB (to-VDUM gate) out.
.subckt phase_mbb VDDA VSSA X SON SONB DON DONB
XD1 VDDA VSSA X D1 phase_dly
XD2 VDDA VSSA D1 D2 phase_dly
XD3 VDDA VSSA D2 D3 phase_dly
XD4 VDDA VSSA D3 XD phase_dly
* to-SUM: SONB = nor(X, XD), SON = not SONB
XNO VDDA VSSA X XD SONB phase_nor2
XI1 VDDA VSSA SONB SON phase_inv
* to-VDUM: DON = nand(X, XD), DONB = not DON
XNA VDDA VSSA X XD DON phase_nand2
XI2 VDDA VSSA DON DONB phase_inv
.ends phase_mbb

.subckt phase VDDA VSSA PH_RST PH_INT PH_DEINT R RB PS PSB PD PDB RS RSB RD RDB
* reset switch: a buffer and an inverter from one input stage
XR0 VDDA VSSA PH_RST RB phase_inv
XR1 VDDA VSSA RB R phase_inv
* photodiode steering
XPI VDDA VSSA PH_INT PS PSB PD PDB phase_mbb
* reference steering
XPD VDDA VSSA PH_DEINT RS RSB RD RDB phase_mbb
.ends phase
