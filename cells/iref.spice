* iref: the 200 nA reference sink, 6-bit binary GAIN trim, and its charge-pump-style steering.
*
* Iref = (218 + GAIN) units of 0.812 nA = 177 nA + GAIN x 0.812 nA, sunk from SUM (RS=1) or VDUM (RD=1).
* The span 177..228 nA lets GAIN reach 200 nA for reference errors of -12.3 %..+13.0 %, the
* specification's +-12 % (doc/failures.md).
*
* Two-step mirror (review L4): a unit of 0.812 nA must sit in weak inversion with about 16 um2 of gate
* for the GAIN array's integral error (R4), and the 1 uA input at that density would be 1312 units.
*   step 1 (domain 1): IBIAS (1 uA) -> diode string of 16 strings; one string is the tap (62.5 nA), and
*          a 1.6-string copy sinks 100 nA from PBIAS for the bias block. Devices are series strings of
*          6 x L=20 (effective L=120): moderate inversion, gm/Id about 7.5/V, so Vth mismatch costs little
*          current. The input and the tap each sit under a low-voltage cascode whose gate is IBIAS, so both
*          strings have the same Vds (0.27..0.34 V), whatever VDDA does to the tap's drain.
*   turnaround: PMOS string diode and copy, 62.5 nA each (the only current iref draws from VDDA: 125 nA).
*   step 2 (domain 2): the copy feeds diode D = 77 units; the fixed part F = 218 units and the GAIN units
*          (1,2,4,8,16,32) are all the SAME unit cell (nfet W=2 L=8) on the same gate VG2. So the ratio
*          fixed : unit is 218 : 1 by count alone (the trim formula's assumption), independent of step 1,
*          of the turnaround, of process and of temperature. Step 1 and the turnaround only set the common
*          scale (1000 nA x 1/16 x 218/77 = 176.95 nA), which the trim absorbs.
* Ratio error before trim (Vth mismatch x gm/Id, kit sigma 3.356 mV um nfet, 5.856 mV um pfet):
*   tap vs input 0.28%, PMOS pair 0.30%, D vs F+array 0.30%: 0.51% sigma, 1.5% at 3 sigma (budget 2%).
* GAIN array integral error vs the end points: unit sigma 2.3% (0.92 mV x 25.5/V), worst at 31|32:
*   3 x 2.3% x sqrt(31.5 x 31.5 / 63) = 0.28 unit at 3 sigma (budget 0.5, aim 0.3).
*
* Cascodes: Mcb is a diode stacked on D, so VCASC = VG2 + Vgs(Mcb). F and each GAIN bit have their own
*   cascode built of the same cascode cell as Mcb, one cell a unit, so each runs at Mcb's density and
*   every sink has the Vds of D (no channel-length-modulation error, and none that moves with GAIN).
*   Each bit's cascode drain is steered to X (bit 1) or to VDUM (bit 0): an unused unit keeps its Vds
*   and its current and just leaves the output (GAIN is static).
* Steering: X (the cascodes' common drain) goes to SUM through TG (RS/RSB) and to VDUM through TG (RD/RDB). The phase block
*   makes the two overlap for a few ns at each edge, so X always has a path and the cascodes never leave saturation.
*
* Unit-cell grid (domain 2), drawn later: 400 cells of W=2 L=8 in a 20 x 20 grid plus a ring of dummies.
*   Cell counts: D 77, F 218, bit5 32, bit4 16, bit3 8, bit2 4, bit1 2, bit0 1, dummies 42.
*   Common centroid about the grid's centre: bits 5..2 put a quarter of their cells in each quadrant at
*   point-mirrored positions, bit 5 and bit 4 spread over every row of their quadrant; bit 1's two cells
*   lie diagonally opposite across the centre; bit 0 is one of the four centre cells, its point mirror is
*   a dummy and the other two centre cells are D. D's other 80 cells are 20 per quadrant, interleaved with
*   F along each row; F fills the rest. Gate VG2 runs along rows, each bit's drain strap along columns.
* The PMOS pair is drawn as interdigitated strings (ABBA across its series positions). In domain 1
*   the tap is the middle string, so each of its cells sits at the centroid of the same series
*   position of the input strings, with a dummy string above and below. Interleaving the tap across
*   series positions measured worse: a string's drain-end cell weighs about 3.5 times its source end.
*   The 17 step-1 cascode cells form one row above the strings with the tap's cell in the middle.
*
* Areas (sum of W x L x m): unit array 63 x 16 = 1008 um2; D 1232, F 3488 (domain 2: 5728 um2);
*   domain 1 2759 um2 (strings 2215, their cascodes 544); PMOS pair 960 um2; cascode cells 716 um2;
*   switches 3 um2: 10166 um2 in all
*   (Cint: about 10,500 um2). The 1 pF VG2 decoupling MIM sits over the array.
* Current from VDDA: 125 nA (tap and turnaround copy). The 100 nA PBIAS copy flows in the bias block's
*   diode. The 177..228 nA output comes from SUM or VDUM.
* Junction areas are estimates (0.29 um of diffusion a finger) until the cell is drawn.
.subckt iref VDDA VSSA IBIAS PBIAS SUM VDUM G0 G1 G2 G3 G4 G5 RS RSB RD RDB VG2 VCASC
*
* ---- step 1: input diode string, 16 strings of nfet W=1 L=20 in series x6 (effective L=120).
* 62.5 nA a string: Vgs about 0.8 V, moderate inversion. The 16 strings are one instance a series position
* (middle nodes shared: the same device) made of 16 cells of W=1, exactly the tap's cell: m=16 copies the
* current and mult=16 gives the mismatch of 16 independent cells. A single W=16 device would not do: the
* kit scales each corner's Vth shift by 0.035*7/w of the instance's whole w, which makes W=16 and W=1
* differ by 3 mV at ss and ff (2.6% of ratio); every matched device here is built of equal cells so.
* Input cascode: 16 cells of nfet W=8 L=4, one a string, gate and drain on IBIAS. At 62.5 nA a cell it is
* in weak inversion (Vgs 0.53 V at tt against the string's 0.82 V), which leaves each string 0.27 V (0 C)
* to 0.34 V (70 C) of Vds over corners. That is at the knee, where a string carries about 1% less than at
* 0.8 V, but the tap sees the same Vds, so only the cascodes' own mismatch (0.6 mV, about 0.01% of ratio) is
* left. W/L=2 leaves the tap's cascode 0.11 V at ss_cold. A wider cell would take that margin, and a
* narrower one would push the strings further down the knee.
XMIC IBIAS IBIAS NI0 VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16
XMI1 NI0 IBIAS NI1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI2 NI1 IBIAS NI2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI3 NI2 IBIAS NI3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI4 NI3 IBIAS NI4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI5 NI4 IBIAS NI5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI6 NI5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
* tap: one string (1/16 of 1 uA = 62.5 nA) into the PMOS diode. Its sigma against the input:
* 0.91 mV/sqrt(6) x 7.5/V = 0.28%.
* Tap cascode: one input cascode cell. PD (VDDA - Vsg of the PMOS string) moves 0.39..0.70 V over corners,
* and a bare tap would move the ratio 1.1% per volt of it. The cell holds the tap's drain at the input's
* level. It needs about 0.1 V of Vds in weak inversion and has 0.11 V at ss_cold, where PD is lowest.
XMTC PD IBIAS NT0 VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1 NT0 IBIAS NT1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 NT1 IBIAS NT2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 NT2 IBIAS NT3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 NT3 IBIAS NT4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 NT4 IBIAS NT5 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 NT5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PBIAS copy: 100 nA sunk from the bias block's PMOS diode. W=1.46 (not 1.6) because W=1 cells carry
* about 9% less a um of width than wider ones (narrow-width effect): 100 nA at tt. It shifts a few % over
* corners, which the bias tails tolerate; its matching to the input is not the reference's concern.
XMB1 PBIAS IBIAS NB1 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB2 NB1 IBIAS NB2 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB3 NB2 IBIAS NB3 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB4 NB3 IBIAS NB4 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB5 NB4 IBIAS NB5 VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
XMB6 NB5 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.46 l=20 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5
*
* ---- turnaround: PMOS diode string and copy string, pfet W=4 L=20 x6 (effective L=120), 62.5 nA.
* Long and narrow for matching (strong inversion, gm/Id about 8/V: 5.856/sqrt(480) mV -> 0.21% a string,
* 0.30% the pair); W=4 rather than 2 keeps Vsg at 1.31 V at ss_cold (iref_gain), so PD stays 0.11 V
* above the tap's cascode source.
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
*
* ---- step 2 bias stack: the PMOS copy (62.5 nA) flows down Mcb (diode, sets VCASC) and D (diode,
* sets VG2). Every sink (D, F and each unit) has its own cascode made of cascode cells (nfet W=0.5 L=4; L=4 for the cascode's intrinsic gain: at L=2 Rout was 1.7 GOhm at ss_cold),
* one cascode cell a unit cell (W=0.5 L=4), so every cascode runs at Mcb's density and every sink's source-to-drain
* voltage equals D's (VG2), whatever GAIN is. (A shared cascode moved with GAIN: 8 mV of Vgs between
* GAIN 0 and 63 on sinks whose current moves 0.1% in 10 mV of Vds made the unit 0.4% small.)
* Mcb: 77 cascode cells (m=77), its mismatch is of no concern (a few mV of VG2 offset is common to all).
XMCB VCASC VCASC VG2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=77
* D: 77 unit cells (77 x 0.812 nA = 62.5 nA), seven instances of 11 cells: m=11 copies the current and
* mult=11 gives the mismatch of 11 independent cells; equal cells again, so corner Vth shifts scale alike.
XMD1 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD2 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD3 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD4 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD5 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD6 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
XMD7 VG2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11
* VG2 decoupling, 1 pF MIM: with D's 1.6 uS this filters the gate above 250 kHz and keeps steering kicks
* that reach VG2 through the units' Cgd off the array.
XCG VG2 VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
*
* ---- fixed part F: 218 unit cells (177.0 nA), two instances of 109 cells (m=109, mult=109), and its
* cascode of 218 cascode cells into X.
XMF1 NF VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=109 m=109
XMF2 NF VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=109 m=109
XMCF X VCASC NF VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=218
*
* ---- GAIN array: 63 unit cells, nfet W=2 L=8 (16 um2: weak inversion at 0.812 nA, gm/Id 25.5/V,
* sigma 2.3% a unit), each a separate instance so that each draws its own mismatch. Bit k's 2^k units
* join at Bk, go through their cascode (2^k cascode cells) to Yk, and Yk is steered to X (Gk=1) or to
* VDUM (Gk=0). An unused unit keeps its current and its Vds and only leaves the output.
* bit 5: 32 units (weight 32 x 0.812 nA), drains joined at B5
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
* bit 4: 16 units (weight 16 x 0.812 nA), drains joined at B4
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
* bit 3: 8 units (weight 8 x 0.812 nA), drains joined at B3
XU3_00 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_01 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_02 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_03 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_04 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_05 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_06 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_07 B3 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2: 4 units (weight 4 x 0.812 nA), drains joined at B2
XU2_00 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_01 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_02 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_03 B2 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: 2 units (weight 2 x 0.812 nA), drains joined at B1
XU1_00 B1 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_01 B1 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0: 1 unit (weight 1 x 0.812 nA), drains joined at B0
XU0_00 B0 VG2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit cascodes
XMCB5 Y5 VCASC B5 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
XMCB4 Y4 VCASC B4 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XMCB3 Y3 VCASC B3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMCB2 Y2 VCASC B2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMCB1 Y1 VCASC B1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMCB0 Y0 VCASC B0 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* ---- bit steering (static), at the 1.1 V level where both ends sit: transmission gates of minimum
* size (W=0.42 L=0.15), nfet and pfet both on at every corner between them, and an open gate has only
* the few mV between X and VDUM across it. Each bit's inverter makes GBk.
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
*
* ---- output steering: two transmission gates from X, to SUM (RS/RSB) and to VDUM (RD/RDB).
* Both ends sit at 1.1 V, where the nfet has 0.6..0.8 V of drive and the pfet 0.6..0.8 V: the pair
* passes 228 nA with a few mV of drop at every corner. Small (W=0.5 L=0.15) for little charge: the
* complementary halves cancel most of it, and an open gate sees about 0 V across it (no leakage path).
XSSN X RS SUM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSSP X RSB SUM VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDN X RD VDUM VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDP X RDB VDUM VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends iref
