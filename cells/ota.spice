* ota: integrator amplifier. Two-stage Miller OTA: NMOS input pair with a PMOS mirror load, a PMOS
* common-source second stage with an NMOS current-sink load, Miller capacitor Cc (MIM) with a nulling
* resistor Rz (res_high_po) in series.
*
* Ports: INP = VCM (1.1 V from the bench), INN = SUM (the integrator node), OUT drives Cint = 21 pF
* back to SUM, Cpd = 10 pF at SUM and the comparator. OUT = A0 * (INP - INN).
*
* Currents (unit = one NBIAS copy, nfet W=1 L=4 = 100 nA):
*   first stage  2 units = 200 nA (100 nA per side)
*   second stage 10 units = 1.0 uA (class A: sinks up to 1.0 uA, sources what its PMOS is driven to)
*   total from VDDA 1.2 uA (budget 1.5 uA).
* PBIAS is in the contract but not used: both tails are NMOS copies of NBIAS.
*
* Loop (architecture; review R3): in INT the OTA drives Cint in series with Cpd, about 6.8 pF, with a
* feedback factor beta = 21/31 = 0.68. Loop crossover beta*gm1/Cc is about 130 kHz; the output pole
* gm6/CL is about 450 kHz, and Rz puts Cc's zero in the left half plane near 0.3 MHz.
* The harder loop is RESET's (ota_reset_loop): a unity follower through the reset switch with the whole
* photodiode capacitance on OUT, while the OTA sinks the photodiode's current (up to 220 nA). There the
* crossover is near 150 kHz and the output pole gm6/Cpd falls to about 240 kHz at ff_hot.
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
* PMOS common source: 10 copies of the load device at 10x its current (1.0 uA), so its Vsg equals the
* load's and the first stage is balanced (no systematic offset). gm6 about 19 uS sets the output pole
* gm6/CL; while it sinks 220 nA (end of INT, or the photodiode in RESET) it carries 780 nA and 15 uS.
* Ten copies, not eight: with 800 nA the reset loop with 10 pF at IPD and 220 nA had 52 deg of phase
* margin at ff_hot (gm6 11 uS, output pole at crossover).
XM6 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
* NMOS current-sink load: 10 NBIAS units = 1.0 uA, the most the stage can sink (integration needs
* 220 nA at 110% of full scale, 250 nA asked). Long L=4 stays saturated down to OUT = 0.3 V.
XM7 OUT NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
* --- compensation ------------------------------------------------------------------------------
* Rz: 320 kOhm at tt (l=320 um, w=0.35; about 348k at ss, 289k at ff), about 6/gm6. It moves Cc's zero
* from the right half plane to 1/(2*pi*Cc*(Rz - 1/gm6)) = 0.3 MHz in the left, which gives the reset
* loop's 150 kHz crossover about 25 deg of lead. 240 kOhm (zero near 0.45 MHz, 0.6 MHz while sinking
* 220 nA at ff_hot) left the reset loop 4 deg short together with the eight-copy output stage.
* The INT loop's phase reaches -180 deg near 1.5 MHz, 23..27 dB down (gain margin).
XRZ N1 CZ VSSA sky130_fd_pr__res_high_po w=0.35 l=320
* Cc: 2.05 pF MIM (32 x 32 um). Sets the first stage's unity-gain frequency gm1/Cc; bottom plate
* (c1, the substrate side) on OUT, which is driven, top plate on the resistor's quiet end.
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1
.ends ota
