* cmp: continuous-time comparator, OUT (INP) against SUM (INN), with a designed I*R pedestal.
* COMP = 1 when V(INP) - V(INN) is above the pedestal (about +25 mV), else 0.
*
* Preamp: NMOS pair M1 (INP) / M2 (INN), each source tied to the common tail node T through a
* res_high_po resistor R. A PMOS unit copy of PBIAS injects Ip into the INP-side source S1 and an
* NMOS unit copy of NBIAS pulls Ip out of the INN-side source S2. At balance (I1 = I2) the gate
* voltages differ by
*     V(INP) - V(INN) = (I1 + Ip)*R - (I2 - Ip)*R = 2*Ip*R = 2 * 100 nA * 125 kOhm = 25 mV,
* a bias-derived current times a poly resistor: no ratioed pair, so no PTAT term, and both inputs
* touch gates only (no DC current into OUT or SUM). Splitting the pedestal over two injections halves
* R for a given pedestal, so the degeneration (gm*R about 0.35) costs only about 25% of the pair's gm.
*
* Load: PMOS mirror (diode on the INP side, output A on the INN side). Before the trip I2 > I1 and A is
* pulled down; at the trip I1 = I2 and A rises.
* Gain stage: PMOS common source MP7 (gate A) against an NMOS unit sink: output Y (high before the trip).
* Clamp: NMOS follower MF from Y to A. Before the trip it sources the pair's surplus current into A, so
* A waits just under the gain stage's switching level instead of at the pair's source; after the trip
* Y falls and MF turns off by itself. A has to move only tens of mV at the trip, which sets the delay.
* Output: three inverters from Y (odd count, so COMP rises at the trip); the first is long-channel to
* bound its crowbar current while Y slews.
*
* Current from VDDA (tt): about 0.4 uA at any input (pair and injection 0.3 uA, gain stage 0.1 uA;
* far below the trip the follower carries the pair's current instead of the mirror).
.subckt cmp VDDA VSSA INP INN COMP NBIAS PBIAS
* --- preamp --------------------------------------------------------------------------------
* Input pair: W=4 L=2 (8 um2) gives about 1.2 mV Vt sigma per device (Avt 3.4 mV.um), 1.7 mV for the
* pair; W/L = 2 at 100 nA keeps it in weak inversion for the most gm per current.
XM1 D INP S1 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 A INN S2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Degeneration / pedestal resistors, 125 kOhm each (w=0.35, about 351 ohm/sq with ends); equal, so
* the pair's own current I drops out of the pedestal and only I*dR (0.1 mV) is left as offset.
XR1 S1 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
XR2 S2 T VSSA sky130_fd_pr__res_high_po w=0.35 l=124
* Pedestal currents: one unit each, the same devices as the bias diodes (W=1 L=4 at 100 nA), so each
* is a copy of IBIAS that needs no ratio; Ip_p sits at Vsd about 1.2 V, Ip_n at Vds about 0.55 V
* (the NBIAS diode's own Vds), which keeps the copies accurate over supply.
XMIP S1 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN S2 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail: two units, 200 nA; with the injections the pair carries 100 nA a side at balance.
XMT T NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror load: W/L = 16 keeps Vsg at 100 nA at 0.85 V (tt) and 0.92 V (ss, 1.7 V, 0 C) under the
* 0.95 V of review L2, so the pair keeps 0.25 V of Vds at ss_cold; 16 um2 each (1.5 mV Vt sigma)
* keeps the load's share of the offset near 2.8 mV for the pair of them.
XMPD D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPA A D VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* --- gain stage and clamp --------------------------------------------------------------------
* MP7: small (W=1 L=0.5, 0.5 um2) to keep the capacitance on A low; its Vsg at 100 nA is near the
* mirror's, so it switches with A close to D (small systematic offset, divided by the preamp gain).
XMP7 Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gain-stage sink: two NBIAS units, 200 nA; bounds the stage's current whatever A does and sets
* Y's falling slew after the trip (200 nA into about 4 fF).
XMN7 Y NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamp follower: minimum size (0.06 um2 of gate on Y, which slews); passes the pair's 0.2 uA with Y
* under VDDA; off by itself (gate falls below source) after the trip.
XMF VDDA Y A VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- output inverters --------------------------------------------------------------------------
* First inverter, skewed high (strong PMOS, weak long NMOS): it switches about 0.3 V under the clamp
* level Y waits at before the trip, so Y travels little; the long NMOS bounds its crowbar.
XI1P Y1 Y VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N Y1 Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Second and third inverters: minimum logic devices to square the edge and drive the sampler.
XI2P Y2 Y1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N Y2 Y1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P COMP Y2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N COMP Y2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp
