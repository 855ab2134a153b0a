.subckt iref VDDA VSSA IBIAS PBIAS SUM VDUM G0 G1 G2 G3 G4 G5 RS RSB RD RDB VG2 VCASC
* STEP 1
* 16 cells of W=1 a series position (mult=16), not one W=16: the kit's corner Vth shift depends on w
* cascode W=8 L=4 in weak inversion: 0.27 to 0.34 V left for the strings, 0.11 V for the tap's at ss_cold
XMIC IBIAS IBIAS NI0 VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16
XMI1 NI0 IBIAS NI1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI2 NI1 IBIAS NI2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI3 NI2 IBIAS NI3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI4 NI3 IBIAS NI4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI5 NI4 IBIAS NI5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI6 NI5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16

* tap: one string (62.5 nA) under one cascode cell, so that its Vds follows the input's and not PD
XMTC PD IBIAS NT0 VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1 NT0 IBIAS NT1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 NT1 IBIAS NT2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 NT2 IBIAS NT3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 NT3 IBIAS NT4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 NT4 IBIAS NT5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 NT5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PBIAS copy, 100 nA: W=1.46 because W=1 cells carry 9 % less a um of width
XMB1 PBIAS IBIAS NB1 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB2 NB1 IBIAS NB2 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB3 NB2 IBIAS NB3 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB4 NB3 IBIAS NB4 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB5 NB4 IBIAS NB5 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB6 NB5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5

* TURNAROUND
* W=4 L=20 x6: 0.30 % sigma for the pair, and Vsg 1.31 V at ss_cold keeps PD above the tap's cascode
XMPD1 PD PD NPD1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 NPD1 PD NPD2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 NPD2 PD NPD3 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 NPD3 PD NPD4 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD5 NPD4 PD NPD5 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD6 NPD5 PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC1 VCASC PD NPC1 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 NPC1 PD NPC2 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC3 NPC2 PD NPC3 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC4 NPC3 PD NPC4 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC5 NPC4 PD NPC5 VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC6 NPC5 PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEP 2
* cascode diode: 77 cascode cells of W=0.5 L=4 (L=2 gave 1.7 GOhm at ss_cold), one a unit cell
XMCB VCASC VCASC VG2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=77

* D: 77 unit cells in seven instances of 11, mult giving each cell its own draw
XMD1 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD2 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD3 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD4 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD5 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD6 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD7 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11

* 1 pF on VG2 filters steering kicks above 250 kHz
XCG VG2 VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1

* FIXED PART
* 218 unit cells, the trim's fixed weight by count, and 218 cascode cells
XMF1 NF VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=109 m=109
XMF2 NF VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=109 m=109
XMCF X VCASC NF VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=218

* GAIN ARRAY
* unit W=2 L=8: weak inversion at 0.812 nA, 2.3 % sigma; every unit its own instance
* bit 5, 32 units
XU5_00 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_01 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_02 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_03 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_04 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_05 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_06 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_07 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_08 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_09 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_10 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_11 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_12 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_13 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_14 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_15 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_16 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_17 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_18 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_19 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_20 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_21 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_22 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_23 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_24 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_25 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_26 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_27 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_28 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_29 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_30 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_31 B5 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 units
XU4_00 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_01 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_02 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_03 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_04 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_05 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_06 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_07 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_08 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_09 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_10 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_11 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_12 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_13 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_14 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_15 B4 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3, 8 units
XU3_00 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_01 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_02 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_03 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_04 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_05 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_06 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_07 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 4 units
XU2_00 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_01 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_02 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_03 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, 2 units
XU1_00 B1 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_01 B1 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0, 1 unit
XU0_00 B0 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit cascodes
XMCB5 Y5 VCASC B5 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
XMCB4 Y4 VCASC B4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XMCB3 Y3 VCASC B3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMCB2 Y2 VCASC B2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMCB1 Y1 VCASC B1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMCB0 Y0 VCASC B0 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT STEERING
* minimum transmission gates: both ends sit near 1.1 V, so an open gate sees only a few mV
XTXN0 Y0 G0 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP0 Y0 GB0 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN0 Y0 GB0 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP0 Y0 G0 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 GB0 G0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN0 GB0 G0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXN1 Y1 G1 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP1 Y1 GB1 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN1 Y1 GB1 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP1 Y1 G1 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 GB1 G1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN1 GB1 G1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXN2 Y2 G2 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP2 Y2 GB2 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN2 Y2 GB2 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP2 Y2 G2 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 GB2 G2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN2 GB2 G2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXN3 Y3 G3 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP3 Y3 GB3 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN3 Y3 GB3 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP3 Y3 G3 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 GB3 G3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN3 GB3 G3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXN4 Y4 G4 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP4 Y4 GB4 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN4 Y4 GB4 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP4 Y4 G4 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP4 GB4 G4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN4 GB4 G4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXN5 Y5 G5 X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTXP5 Y5 GB5 X VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN5 Y5 GB5 VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP5 Y5 G5 VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP5 GB5 G5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN5 GB5 G5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STEERING
* W=0.5 L=0.15 for little charge; a few mV of drop at 228 nA at every corner
XSSN X RS SUM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSSP X RSB SUM VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDN X RD VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDP X RDB VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends iref
