* ota: integrator amplifier. Two-stage Miller OTA: NMOS input pair with a PMOS mirror load, a PMOS
* common-source second stage with an NMOS current-sink load, Miller capacitor Cc (MIM) with a nulling
* resistor Rz (res_high_po) in series.
*
* Ports: INP = VCM (1.1 V from the bench), INN = SUM (the integrator node), OUT drives Cint = 21 pF
* back to SUM, Cpd = 10 pF at SUM and the comparator. OUT = A0 * (INP - INN).
*
* Currents (unit = one NBIAS copy, nfet W=1 L=4 = 100 nA):
*   first stage  2 units = 200 nA (100 nA per side)
*   second stage 8 units = 800 nA (class A: sinks up to 800 nA, sources what its PMOS is driven to)
*   total from VDDA 1.0 uA (budget 1.5 uA).
* PBIAS is in the contract but not used: both tails are NMOS copies of NBIAS.
*
* Loop (architecture; review R3): in INT the OTA drives Cint in series with Cpd, about 6.8 pF, with a
* feedback factor beta = 21/31 = 0.68. Loop crossover beta*gm1/Cc is about 120 kHz; the output pole
* gm6/CL is about 370 kHz, and Rz puts Cc's zero in the left half plane near 0.45 MHz.
*
* Offset (kit: nfet 3.36 mV*um, pfet 5.86 mV*um per device): pair sqrt(2)*3.36/sqrt(32) = 0.84 mV,
* load sqrt(2)*5.86/sqrt(20)*(gm4/gm2 = 0.71..0.83) = 1.3..1.5 mV; together 1.6..1.8 mV (budget 3 mV;
* ota_op prints the estimate from each corner's gm).
*
.subckt ota VDDA VSSA INP INN OUT NBIAS PBIAS
* --- first stage -------------------------------------------------------------------------------
* Input pair, 100 nA each. W=8 L=4 (W/L = 2): moderate inversion, Vgs about 0.59 V at tt (with body
* effect), so the common source sits near 0.5 V and the pair keeps Vds - Vdsat = 0.27 V at ss_cold
* (review L2); a wider pair would lift the source and eat that headroom. WL = 32 um2 for 0.84 mV of
* pair offset; L=4 for output resistance (first-stage gain).
XM1 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 N1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Tail: 2 NBIAS units = 200 nA (unit size fixed by the bias block).
XM5 TAIL NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* PMOS mirror load, 100 nA each. W=20 L=1 (W/L = 20): weak inversion, Vsg about 0.84 V at tt and
* 0.91 V at ss_cold (L2 asks <= 0.95 V); short L because sky130's pfet |Vth| is lower at short L,
* which buys the pair its Vds; WL = 20 um2 keeps the load's share of offset near 1.5 mV.
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 N1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- second stage ------------------------------------------------------------------------------
* PMOS common source: 8 copies of the load device at 8x its current (800 nA), so its Vsg equals the
* load's and the first stage is balanced (no systematic offset). gm6 about 16 uS sets the output pole
* gm6/CL; at the end of integration it still carries 800 - 220 = 580 nA.
XM6 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
* NMOS current-sink load: 8 NBIAS units = 800 nA, the most the stage can sink (integration needs
* 220 nA at 110% of full scale, 250 nA asked). Long L=4 stays saturated down to OUT = 0.3 V.
XM7 OUT NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* --- compensation ------------------------------------------------------------------------------
* Rz: 240 kOhm at tt (l=240 um, w=0.35; 261k at ss, 217k at ff), about 3.7/gm6. It moves Cc's zero
* from the right half plane to 1/(2*pi*Cc*(Rz - 1/gm6)) = 0.45 MHz in the left: about 15 deg of lead
* at the 120 kHz crossover, which keeps the phase margin near 70 deg also at OUT = 0.3 V sinking
* 220 nA, where gm6 has fallen to 0.7x. The loop's phase reaches -180 deg near 1.8 MHz, 29..32 dB
* down (gain margin).
XRZ N1 CZ VSSA sky130_fd_pr__res_high_po w=0.35 l=240
* Cc: 2.05 pF MIM (32 x 32 um). Sets the first stage's unity-gain frequency gm1/Cc; bottom plate
* (c1, the substrate side) on OUT, which is driven, top plate on the resistor's quiet end.
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1
.ends ota
