.subckt phase_inv VDDA VSSA A Y
* pfet twice the nfet for even edges; drives two switch gates and their route
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_inv

.subckt phase_dly VDDA VSSA A Y
* L = 2 um starves the stage: four of them set the overlap
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as the pfet, so the rising and falling overlaps stay close
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_dly

.subckt phase_nor2 VDDA VSSA A B Y
* series pfets, twice the inverter's pfet
XMP1 M A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 Y B M VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parallel nfets, minimum width
XMN1 Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_nor2

.subckt phase_nand2 VDDA VSSA A B Y
* parallel pfets, as the inverter's
XMP1 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series nfets, twice the inverter's nfet
XMN1 Y A M VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 M B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_nand2

.subckt phase_mbb VDDA VSSA X SON SONB DON DONB
* delay line
XD1 VDDA VSSA X D1 phase_dly
XD2 VDDA VSSA D1 D2 phase_dly
XD3 VDDA VSSA D2 D3 phase_dly
XD4 VDDA VSSA D3 XD phase_dly

* to-SUM drive
XNO VDDA VSSA X XD SONB phase_nor2
XI1 VDDA VSSA SONB SON phase_inv

* to-VDUM drive
XNA VDDA VSSA X XD DON phase_nand2
XI2 VDDA VSSA DON DONB phase_inv
.ends phase_mbb

.subckt phase VDDA VSSA PH_RST PH_INT PH_DEINT R RB PS PSB PD PDB RS RSB RD RDB
* reset switch drive
XR0 VDDA VSSA PH_RST RB phase_inv
XR1 VDDA VSSA RB R phase_inv

* photodiode steering
XPI VDDA VSSA PH_INT PS PSB PD PDB phase_mbb

* reference steering
XPD VDDA VSSA PH_DEINT RS RSB RD RDB phase_mbb
.ends phase
