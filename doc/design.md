# Block design notes

These notes hold the reasoning behind each block's sizes. The cells in `cells/` keep one line of reason
beside each device; the arithmetic behind those lines is here.

## ota

The integrator amplifier is a two-stage Miller OTA: an NMOS pair with a PMOS mirror load, a PMOS
common-source second stage with an NMOS current-sink load, and Cc (MIM) with a nulling resistor Rz
(res_high_po). INP is VCM, INN is SUM, and OUT drives Cint back to SUM.

| Stage | Current | Made of |
|---|---|---|
| first | 200 nA (100 nA a side) | two NBIAS units |
| second | 1.0 uA, class A | ten NBIAS units; it sinks at most 1.0 uA |
| total from VDDA | 1.2 uA | budget 1.5 uA |

PBIAS is a port but is not used, since both tails are NMOS copies of NBIAS.

- In INT the OTA drives Cint in series with Cpd (about 6.8 pF) with a feedback factor of 21/31. The
  loop crosses over near 130 kHz, the output pole gm6/CL sits near 450 kHz, and Rz moves Cc's zero into
  the left half plane near 0.3 MHz.
- The harder loop is RESET's (bench ota_reset_loop): a unity follower through the reset switch with the
  whole photodiode capacitance on OUT while the OTA sinks up to 220 nA. There the crossover is near
  150 kHz and gm6/Cpd falls to about 240 kHz at ff_hot, which set the ten-copy output stage and Rz.
- Offset, from the kit's 3.36 mV um (nfet) and 5.86 mV um (pfet): 0.84 mV from the pair and 1.3 to
  1.5 mV from the load, 1.6 to 1.8 mV together against a budget of 3 mV (bench ota_op prints the
  estimate from each corner's gm).

## iref

The reference sinks (218 + GAIN) units of 0.812 nA, that is 177 nA + GAIN x 0.812 nA, from SUM (RS) or
from VDUM (RD). The span of 177 to 228 nA lets GAIN reach 200 nA for reference errors of -12.3 % to
+13.0 %.

It is a two-step mirror, because a unit of 0.812 nA must sit in weak inversion with about 16 um2 of
gate for the GAIN array's integral error, and the 1 uA input at that density would need 1312 units.

- Step 1 takes IBIAS into 16 diode strings of six W=1 L=20 cells in series. One string is the tap
  (62.5 nA), and a copy of 1.6 strings sinks 100 nA from PBIAS for the bias block. The input and the
  tap each sit under a low-voltage cascode whose gate is IBIAS, so both strings have the same Vds
  (0.27 to 0.34 V) whatever VDDA does to the tap's drain.
- The turnaround is a PMOS diode string and its copy, 62.5 nA each. It is the only current the block
  draws from VDDA (125 nA).
- Step 2 feeds the copy into the diode D (77 unit cells). The fixed part F (218 cells) and the GAIN
  units (1, 2, 4, 8, 16, 32) are the same cell (W=2 L=8) on the same gate VG2, so the ratio of fixed
  part to unit is 218 by count alone, whatever step 1, the turnaround, process or temperature do. Step 1
  and the turnaround only set the common scale (1000 nA x 1/16 x 218/77 = 176.95 nA), which the trim
  takes up.
- Every sink (D, F and each bit) has its own cascode of one cascode cell a unit cell, so every sink runs
  at D's Vds whatever GAIN is. A shared cascode moved 8 mV of Vgs between GAIN 0 and 63 and made the
  unit 0.4 % small.
- Each bit's cascode drain is steered to X (bit set) or to VDUM, so an unused unit keeps its current and
  its Vds. X goes to SUM or to VDUM through the two output transmission gates, which the phase block
  drives make-before-break so that X always has a path.

Every matched device is built of equal cells (m copies the current, mult gives each cell its own draw),
because the kit scales each corner's Vth shift by 0.035 x 7/w of the instance's whole width, which makes
a W=16 device and a W=1 cell differ by 3 mV at ss and ff.

| Term | Sigma |
|---|---|
| tap against input | 0.28 % |
| PMOS pair | 0.30 % |
| D against F and the array | 0.30 % |
| ratio before trim | 0.51 % (1.5 % at 3 sigma, budget 2 %) |
| one GAIN unit | 2.3 % |
| GAIN array integral error at 31/32 | 0.28 unit at 3 sigma (budget 0.5) |

The unit-cell grid is 20 x 20 cells in a ring of dummies: D 77, F 218, bits 32, 16, 8, 4, 2 and 1, and
42 dummies. Bits 5 to 2 put a quarter of their cells in each quadrant at point-mirrored places, bit 1's
two cells lie diagonally opposite across the centre, and bit 0 is one of the four centre cells. The
PMOS pair is drawn as interdigitated strings with end dummies, and in step 1 the tap is the middle
string, between two dummy strings. VG2 carries about 5,700 um2 of gate (some 48 pF) and a 1 pF MIM.

## phase

The phase block turns the controller's three phase lines into the gate drives of the switches. It is
static CMOS on VDDA and draws only dynamic current.

| Input | Outputs | Switch | Closed while |
|---|---|---|---|
| PH_RST | R, RB | reset switch (rst_sw) | PH_RST = 1 |
| PH_INT | PS, PSB | photodiode to SUM (pdsw) | PH_INT = 1 |
| PH_INT | PD, PDB | photodiode to VDUM (pdsw) | PH_INT = 0 |
| PH_DEINT | RS, RSB | reference to SUM (iref) | PH_DEINT = 1 |
| PH_DEINT | RD, RDB | reference to VDUM (iref) | PH_DEINT = 0 |

The reset drive is two inverters. Each steering pair is driven make-before-break by `phase_mbb`,
so that the photodiode and the reference sink always have a path. The input X passes a delay line of
four slow inverters (W = 0.42 um, L = 2 um) to give XD, and

- the to-SUM gate is on for X or XD, so it closes with X and opens with XD,
- the to-VDUM gate is on for not (X and XD), so it opens with XD and closes with not X.

Both gates of a pair are therefore closed for the delay of the line at each edge, and never both open.

### Overlap

The steering gates pass nodes at 1.1 V (SUM, VDUM and the sink's drain X), so they conduct over only
part of their gate swing. The bench benches/phase_overlap.sp finds the levels from copies of the
switches' own devices, with both ends at 1.1 V and the gate swept from VSSA to VDDA. A device counts
as conducting once it alone passes a tenth of its gate's full on-conductance. At that level the
reference gate still carries 228 nA with about 50 mV across it at tt. A path conducts from the first
of its two devices to pass its level to the last, and the overlap of a pair at an edge is the time
during which both paths conduct.

At 1.1 V the nfets of these gates are held back by body effect, so the pfets carry the current. The
nfet's share of the on-conductance is 0.6 % at tt, under 0.01 % at ss_cold and 12 to 18 % at ff_hot.
The pfet levels are 0.27 V (pdsw) and 0.32 V (iref) at tt, 0.20 and 0.24 V at ss_cold, and 0.37 and
0.42 V at ff_hot. An nfet is counted only where its level lies more than 50 mV below VDDA, which happens at
no corner and no crossing, so the pfets alone time every edge.

The row phase_overlap_min in signoff/core.toml asks for at least 2 ns at every edge. On the
extraction the shortest overlap is 8.93 ns at tt, 11.68 ns at ss_cold and 7.35 ns at ff_hot, and
6.51 ns over the six crossings (ff, 1.9 V, 0 C). The schematic gives 4.77 ns at that crossing, because
the extracted wiring of the delay line slows it. The rising edge is the shorter one at every corner.
Each drive line is loaded by its switches and by 20 fF for its route, an estimate that stands until the
macro is extracted.

### Layout

layout/phase.py draws the block as one row of 22 columns, each an nfet under a pfet on one gate net,
with VSSA and VDDA tap rails along the bottom and top. The order is the reset drive, then each
steering pair as delay line, NOR, inverter, NAND and inverter. The nfet diffusions share their top
edge and the pfet diffusions their bottom edge, so every gate bar lies on one line and the gates are
joined across the channel on m1. Nets between columns run on three m3 tracks in the channel (the
phase input, XD, and the rest). The cell is 380.6 um2.

## bias

The bias block turns iref's 100 nA PBIAS copy into PBIAS (a PMOS diode) and NBIAS (an NMOS diode fed by
a PMOS copy). Every tail copies one of these diodes with units of exactly their size (W=1 L=4), so a tail
of k units carries k x 100 nA. Both lines carry 0.5 pF of MIM.

The block also starts the reference up. VG2's 48 pF is charged only by the turnaround's 62.5 nA, so
from a supply ramp the reference was at 4 nA after 150 us and settled near 400 us at tt. The start-up
has three parts.

- A boost of 300 nA (three PBIAS units) into VCASC, which reaches VG2 through the cascode diode. It
  must go into VCASC and not VG2, because the cascodes' 6 pF on VCASC, charged by the 62.5 nA copy
  alone, held the output at zero for 80 us after a boost into VG2.
- A sense of 16 unit cells on VG2 against 13 PBIAS units in series (about 7.7 nA). Node H falls once the
  unit current passes about 60 % of its settled value, and UP rises. The boost stops at UP. Its
  charge still overshoots VG2, and with it the reference, by up to about 150 % for a few microseconds,
  after which the reference settles with a time constant of about 16 us (C of VG2 over D's gm).
- A 50 fF MIM from VDDA to H holds H high while PBIAS is still at VDDA after power-up. Without it the
  sense's leakage pulled H low and UP read high during the first 17 us at ff_hot.

UP is one of the three inputs of the supervisor's RDY (see sup). The controller holds a conversion in
its empty reset until RDY has stayed high for 192 clocks (48 us), so that de-integration, which starts
at least 88 us after that, meets a reference within 0.35 % of its settled value. A conversion started
earlier is taken (BUSY rises) and waits. RDY falling during INT or DEINT flags the conversion, and
RST_N restarts the hold (see adc_ctrl).

| Ramp | Corner | UP rises (us from the ramp's start) | within 0.35 % (us) |
|---|---|---|---|
| 1 us | tt | 47 to 48 | 153 to 156 |
| 1 us | ss_cold | 51 | 152 |
| 1 us | ff_hot | 42 to 43 | 161 to 163 |
| 100 us | tt | 99 | 204 |
| 100 us | ss_cold | 107 | 191 |
| 100 us | ff_hot | 93 | 215 |

These figures are from the start-up deck of iref's extraction and the bias schematic, run by hand while
the block was sized (the coupling capacitor at 20 to 50 fF); the powerup bench gives the macro's own.

### Layout

The block is drawn by `layout/bias.py` (3,386 um2). The PMOS units MP1, MP0 and the three boost units
share one row of W=1 L=4 cells with a tied dummy at each end, and the NBIAS diode sits in its own row
between two dummies, so that both diodes see the neighbourhood of the tails' units in the OTA and the
comparator. The 13-cell load string is one plain row above the units. Its poly bar is kept apart from
the units' bars, and the two gate contacts are joined on m1. The 16 sense cells form a 4 x 4 group of
W=2 L=8 fingers with a dummy row above and below and a dummy at each row's end.

The inverters and the boost switch sit over the right end of the sense ring, outside the PMOS ring,
so that UP, HB and UPB stay at least 4 um from the PBIAS, NBIAS and VG2 lines. H reaches the
inverters and its 50 fF capacitor on an m3 trunk between the PMOS ring and the inverters. The 0.5 pF
capacitors sit over the PMOS region (PBIAS) and under the NBIAS diode (NBIAS).

## sup

The supervisor makes RDY, the signal the controller reads before it lets a conversion through. RDY
is high only while three things hold: bias's start-up detector has seen the reference come up (UP),
VDDA is above the brown-out level, and the reference's unit current is above about 80 % of its
settled value. A fall of RDY restarts the controller's 192-clock hold and flags the conversion it
overlaps.

| Port | Dir | Use |
|---|---|---|
| VDDA, VSSA | supply | |
| VCM | in | the brown-out level's reference; gate only, no DC current |
| VG2 | in | the reference's unit-cell gate line; gates only |
| PBIAS, NBIAS | in | the sense's load and the detector's sinks |
| UP | in | bias's start-up detector |
| RDY | out | to the controller |

### Brown-out detector

A PMOS with its gate on VCM would trip at VCM + Vsg, near 2 V here: a W=1 L=4 unit needs 1.04 V of
Vsg for 100 nA at tt, and a PMOS unit with its gate on VCM passes only 0.3 nA at VDDA = 1.8 V. We
therefore take VCM down by one NMOS Vgs first. MF (two units) is a follower from VCM on a sink of 8
NBIAS units in series (12.6 nA), which puts F at 0.49 to 0.58 V over the corners. The detector MB,
four PMOS units in series on F, works against 4 NBIAS units in series (25.6 nA), so B falls at
VCM - Vgs(MF) + Vsg(MB). The NMOS and PMOS thresholds move the same way with process and temperature,
and the level moves by 48 mV over the corners. While B is low a second sink of 8 units is switched
onto it, which gives about 45 mV of hysteresis.

### Reference sense

16 of the reference's unit cells (W=2 L=8) on VG2 can sink 13 nA once the reference has settled,
against a load of 10 PBIAS units in series (10.7 nA). S rises once the unit current falls under about
80 % of its settled value. The load copies bias's single PBIAS diode, whose 4 mV of mismatch moves
the threshold by about 3 % (sigma), so the threshold is kept well under the settled current. Near
its threshold the sense node moves on a fraction of a nanoampere, so it is slow. It is there for a
reference that stays low, and the brown-out detector catches the supply events themselves.

### Start-up boost

The boost stays on UP, bias's own 60 % sense. We also ran it switched by RDY (tt, schematic): the
power-up is the same, because UP and RDY rise together there, but through a 1.3 V stall RDY is low
throughout, so the boost ran for the whole stall and the reference stood 448 % above its settled
value when the supply completed, and after the 5 us brown-out it overshot by 165 %. On UP neither
event overshoots, and the reference still meets 0.3 % at its first use.

### Results

From the benches sup_levels, sup_sense, sup_brownout, sup_stall and sup_powerup (signoff/adc.toml,
sup, bias and iref from their extractions). The reference is first used 136 us after RDY's last rise
(the 192-clock hold, 96 clocks of reset and 256 of integration); its error is the largest over the
80 us of a de-integration from there.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| brown-out level, VDDA falling at 0.5 mV/us (V) | 1.557 | 1.574 | 1.526 |
| brown-out level, VDDA rising (V) | 1.603 | 1.618 | 1.576 |
| sense threshold (% of the settled reference) | 79.5 | 80.6 | 78.7 |
| sense threshold, 20 mismatch samples (%) | 71.2 to 83.5 | 71.6 to 84.9 | 71.2 to 82.6 |
| supervisor current (nA) | 49.0 | 49.5 | 54.1 |
| 5 us brown-out to 1.1 V: RDY falls after VDDA starts to fall (us) | 1.73 | 1.86 | 1.49 |
| same: RDY rises after VDDA is back (us) | 2.8 | 3.4 | 2.4 |
| same: reference error at first use (%) | 0.043 | 0.039 | 0.051 |
| 100 us stall at 1.3 V: RDY rises after the supply completes (us) | 36.7 | 49.8 | 1.0 |
| same: reference error at first use (%) | 0.008 | 0.004 | 0.054 |
| 1 us power-up ramp: RDY rises after the ramp (us) | 50.5 | 54.0 | 45.3 |
| same: boost overshoot (%) | 174 | 191 | 153 |
| same: reference error at first use (%) | 0.045 | 0.024 | 0.112 |

Note that at ff_hot the stalled reference reaches 76 % of its settled value, close to the sense's
threshold, so the sense has not flipped by the end of the stall and RDY rises as soon as the supply
is back. The reference still settles in time. RDY stays low through the whole stall at every corner.
The supervisor's 49 nA adds about 0.09 uW to the analog power.

### Layout

The block is drawn by `layout/sup.py` (3,831 um2). The 16 sense cells are bias's 4 x 4 group of W=2
L=8 fingers with a dummy row above and below and a dummy at each row's end, in their own ring under
the rows. The other devices sit in two rows as in the clamp, nfets top-aligned over a VSSA tap and
pfets bottom-aligned under a VDDA tap, with their gate bars facing across a channel: the follower,
the two NBIAS strings (16 and 4 units) and the dummies below, the sense's load and the detector
strings above, and the logic to the right. F, B, S, HY and SOK cross the channel on m3 tracks.

## adc_top

The analog top joins the leaf blocks. Its RDY is the supervisor's, and bias's own detector (UP)
feeds the supervisor. A second instance of the comparator cell (Xshi) compares SUM with
VCM and raises SHI once SUM is about 30 mV above VCM. An over-range current between what the OTA can
sink (1 uA) and what reaches the clamp lifts SUM without the clamp's OVL, and the charge it leaves on the
photodiode's capacitance lands on Cint when INT starts. The controller flags a conversion on OVL from
the settling window to DONE, and on SHI only at the end of the settling window and of INT (see
adc_ctrl).

## adc_ctrl

The controller sequences RESET, INT, DEINT and DONE, counts N and raises the flags. Every asynchronous
input (COMP, START, OVL, SHI, RDY) passes a two-flop synchroniser, and the phase lines come straight
from flops.

We judge SHI only where charge is gained or lost. In INT, SUM sits about I/(GBW*Cint) above VCM (8 to
10 mV at full scale) against SHI's threshold of 27 to 34 mV, and a supply step of 100 mV in 1 us inside
the supply range moves SUM by 40 to 46 mV while the charge on Cint is conserved (bench supply, steps in
INT and DEINT: codes unchanged). Such a displacement is no over-range. What does matter is SUM
displaced while the photodiode's capacitance takes SUM's level in the settling window, because that
capacitance carries its charge onto Cint when the reset switch opens, and SUM displaced when the
photodiode leaves SUM at the end of INT. SHI therefore counts through the whole settling window and at
the end of INT:

| Window | Edges at which SHI is sampled | Seen by the controller (high_s2) |
|---|---|---|
| settling window | from the last edge of the empty reset to the edge that starts INT | through the window and INT clocks 0 and 1 |
| end of INT | the last edge of INT and the edge that starts DEINT | DEINT clocks 0 and 1, or DONE after a one-clock DEINT |

A first cut judged SHI only on the last two edges of the settling window. A burst of 1.2 uA that ends
3 us before INT then went unflagged and read 9 codes low (bench overrange, tt): SUM rises about 160 mV
during the burst and undershoots VCM by 90 mV as the OTA recovers, so SUM is below VCM, where SHI cannot
see it, when the reset switch opens. SHI must see such a burst while SUM is high. The same holds for a
supply step in the settling window: the OTA, a follower through the reset switch, settles SUM with a
time constant of about 1.5 us, and a 100 mV step that ends 3 us before INT leaves 7 mV on the
photodiode's capacitance, 2 to 3 codes (tt and ff_hot). Such a step lifts SUM past SHI's threshold and
flags the conversion, which is right, because its code would be wrong.

OVL stays sticky from the settling window to DONE, because a clamp removes charge wherever it
conducts. DONE takes that clock's evidence as well as the sticky register, so a clamp in the last
clock of INT is reported even when the comparator was already tripped and DEINT lasts one clock.

The reference counts as ready once RDY, after its synchroniser, has been high for READY_HOLD (192)
clocks. A conversion does not leave its empty reset before that, and a START taken meanwhile waits with
BUSY high. RDY falling at any time restarts the hold, RDY low in RESET sends the conversion back to its
empty reset with the photodiode on VDUM, and RDY low in INT, DEINT or DONE flags the conversion. RST_N
clears the hold count and RDY's synchroniser, so the hold restarts after RST_N as it does after a fall
of RDY, and a host can requalify the part. A START right after RST_N therefore reaches INT 2 + 2 +
192 + 64 + 32 clocks after the release (reset synchroniser, RDY synchroniser, hold, long empty reset,
settling window).

| Flag (OVF, code 255, long reset next) | Taken when |
|---|---|
| SHI | sampled high from the last edge of the empty reset to the edge that starts INT, or on the last edge of INT or the edge after it |
| OVL | sampled high from the edge before the settling window to the last edge before DONE |
| RDY lost | the synchronised RDY low, or the hold not yet run out again, in INT, DEINT or DONE |
| count | N - OFFSET above 256, or DEINT at 320 clocks with no trip |

## cint

Cint is the integrating capacitor, 21 pF of cap_mim_m3_1 from SUM to OUT. The top plate is on SUM
and the bottom plate on OUT, the node the OTA drives. The bottom plate's capacitance to substrate
(about 0.21 pF) then loads the OTA's output, and SUM sees well under a femtofarad of its own.

We draw it as a 4 x 4 array of equal plates because the kit's MIM generator accepts plates of at
most 30 um a side. Both DRC decks accept a single 102.5 um plate, so the array follows the
generator's range and not a DRC rule. The model widens each plate by its edge term (0.15 um at tt),
so 16 plates of the single plate's area would read 0.9 % high. The plates are 25.51 um, which gives
21.07 pF at tt, the same as one 102.5 um plate.

The layout is built in layers:

- m3 under the whole array is the bottom plate (OUT).
- One m4 sheet over every plate is the top plate (SUM).
- An m4 ring on OUT surrounds the sheet, joined to the m3 below and to an m5 shield that covers the cell.
- SUM leaves on m4 at the middle of the left edge, with OUT on m4 at both sides, m3 below and m5 above.
  OUT is labelled on the ring just below it.

The shield is tied to OUT because the cell has no ground, and because a ground shield would load SUM.
Charge coupled into OUT is supplied by the OTA and leaves Cint's charge unchanged once the loop
settles. The macro must not route m5 across the cell.

The extraction adds 1.73 pF from SUM to OUT beside the 16 devices. About 0.88 pF of it is Magic's
m4-to-m3 overlap (84 aF/um2) counted under the top plate, where capm lies between the two and
screens them in silicon. The OTA's compensation MIM carries the same term (89 fF on 32 x 32 um). The
m5 shield adds about 0.77 pF, and the gaps and edges add the rest. The benches therefore simulate a
Cint about 8 % above the schematic's. A dual-slope conversion cancels Cint, and the model takes its
value from the charge bench, so the conversion follows the drawn value.

| Corner | Cint (pF) | SUM to ground (fF) | OUT to ground (fF) |
|---|---|---|---|
| tt | 22.80 | 0.17 | 207.6 |
| ss_cold | 25.39 | 0.17 | 207.6 |
| ff_hot | 20.34 | 0.17 | 207.6 |

The cell measures 112.04 x 112.04 um (12,553 um2).

## cmp

The comparator is continuous-time. An NMOS pair (XM1 on INP, XM2 on INN) with a PMOS mirror load
drives a PMOS gain stage (XMP7 against two NBIAS units), a starved detector (XMP8 against one NBIAS
unit) and two inverters. The block draws about 0.5 uA at every corner.

### Pedestal

The threshold is built in as a pedestal. One PBIAS unit pushes Ip into S1 and one NBIAS unit pulls Ip
out of S2, and each source reaches the tail through its own res_high_po. The trip then sits at
V(INP) - V(INN) = 2 Ip R, which is 2 x 100 nA x 125 kOhm = 25 mV nominally. The threshold is a bias
copy times a poly resistor, with no PTAT term. Because the two resistors are equal, the pair current
drops out, and only Ip times the resistor mismatch is left as offset.

### Gain stage and clamp

XMP7 sets the level at which A waits, and with it the Vds of XM2. At W/L = 2.9 its Vsg is 0.94 V at
ss_cold, so A sits within a few mV of D and both pair devices keep 0.3 V of Vds. Below the trip the
clamp follower XMF sources the pair's deficit into A, and it turns off as Y falls.

The detector is a PMOS common source against one NBIAS unit, so it never draws more than 100 nA. At
ff_hot Y waits only 0.3 V under VDDA, where a skewed inverter in this place doubled the block's
current to 1 uA.

### Trip feedback

As Y starts to fall, XCF pulls the mirror gate D down, and the extra mirror current lifts A. This
outweighs the Miller charge that XMP7 and XMF return to A. No DC flows in it, so the static threshold
and the offset are unchanged. If it is too strong, the comparator trips ahead of its static threshold
on a slow ramp, which benches/cmp_delay_slow.sp checks (GAIN 0 into Cint at the MIM's high corner).

XCF is a pfet (W=1 L=1.1) in its own well, with its gate on Y and its diffusions, tap and well on D.
Y stays 0.5 to 0.6 V above D until the trip, so the device is in accumulation and its capacitance is
set by the gate oxide, which moves by about 4% over the process corners and tracks the Miller
capacitances it works against. A MIM in this place moved by +29% / -24% over the capacitor corners at
3 fF (the perimeter term dominates so small a plate), and that alone made most of the delay's spread.
The well's junction capacitance lands on D, which is a diode node.

### Layout

`layout/cmp.py` draws the block with the primitives of `layout/core.py`.

- The NBIAS units share one diffusion (columns S2 V T V Y V Z), between dummies.
- The pair is split into W=2 halves, ABBA on separate diffusions between dummies, because the two
  devices share no terminal. The strips read D S1 S2 A A S2 S1 D, so both A strips are in the middle.
- The mirror is ABBA on one diffusion (columns D V A V D) between dummies, centred over the pair. A
  leaves the middle strip straight down on m3, and XMP7 sits beside the mirror to keep A short.
- XR1 and XR2 are four 31 um pieces each, interleaved ABBA ABBA. Pieces of one resistor join at
  alternate ends, so all free ends come out at the foot, beside the channel tracks they meet.
- XMP8 and the inverters' pullups are placed over their NMOS partners, so shared gates rise on one m3
  line each. m2 runs along the two routing channels and m3 between them.
- XCF sits over the supply ring, its gate over Y's riser.

Signal nets are kept apart in the channels: A lies next to VDDA only, and D and A share no track
neighbour. The extraction gives A about 6 fF of wiring and Y about 7 fF, and 0.6 fF between Y and D,
which counts in the feedback.

## clamp

The clamp bounds SUM just above VDDA when the photodiode current exceeds what the OTA can sink (up to
10 uA over range, against the OTA's 1 uA), and it raises OVL for the controller while it conducts.
Both PMOS have their gates on PBIAS, one bias diode's Vsg below VDDA, and their sources on SUM. They
stay off while SUM is near VCM and conduct only once SUM nears VDDA.

- XMC (W=4, L=0.5) carries the clamp current to VSSA. L above minimum keeps its leakage off the
  short-channel tail.
- XMS (W=1, L=0.5) is a quarter of the clamp and works against one NBIAS unit (XMK, 100 nA), so OVN
  rises once the clamp carries about 400 nA.
- Two inverters take OVN to logic. The first is long (L=1) so that its crowbar current stays small
  while OVN moves slowly.

### Results

The row clamp_leakage in signoff/core.toml runs benches/clamp_alone.sp on the extraction. It holds
the clamp and the bias cell alone, with the reference's 100 nA PBIAS copy as an ideal sink, because
the drawn iref in Magic's own extraction needs gmin stepping at every point of the 10 uA sweep (310 of
its 461 points took 18 minutes at tt). signoff/adc.toml runs benches/clamp_leak.sp, which takes the
copy from iref's merged extraction. The two decks agree within 0.1 % on the leakage, 2.4 mV on the
clamp level and 2 mV (one sweep step) on the flag.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Leakage from SUM, VCM +- 50 mV (pA) | 1.50 | 1.29 | 2.11 |
| SUM above VDDA at 10 uA (mV) | 72.8 | 79.1 | 65.7 |
| SUM above VDDA where OVL rises (mV) | -147 | -128.9 | -169.1 |

OVL therefore rises while SUM is still 130 to 170 mV below VDDA, where the clamp carries about 400 nA.

### Layout

layout/clamp.py draws the block as an nfet row under a pfet row, with VSSA and VDDA tap rails along
the bottom and top and one well over the pfets. XMC and XMS sit side by side, source to source, and
SUM joins the two sources on m1 at the top of XMS's strip, away from the channel where OVN and OVB
run. XMK lies under them with its drain under XMS's drain, so OVN drops straight on m2 and steps
across to the first inverter's gate. XMC's drain reaches VSSA on m2 because it crosses XMK's gate
strip. The inverters follow to the right as in phase.py. The cell is 93.5 um2.

## pdsw

The photodiode steering takes IPD through a 30 kOhm res_high_po (w=0.35, l=30) to PDI, and from PDI
through one of two transmission gates to SUM (PS, PSB) or to VDUM (PD, PDB). The phase block drives
the two gates make-before-break, so the photodiode always has a path.

- The resistor is there for the RESET loop. In RESET the OTA follows through the reset switch with the
  photodiode's capacitance on its output, and the resistor's zero with that capacitance keeps the loop
  stable for 10 to 50 pF at IPD. With pdsw extracted, ota_reset_loop gives 62.2 deg at ff_hot, the
  corner with the least margin. With the resistor cut to 24 um (about 26 kOhm of path at ff_hot) the
  same deck gave 58.7 deg.
- Both ends of each gate sit near 1.1 V, where body effect leaves the nfets barely conducting, so the
  pfets carry the current (see the nfet's share under phase). The gate's part of the path is 3.8 to
  11.4 kOhm, small beside the resistor, so the gates stay small and inject little charge.
- The SUM and VDUM gates are the same size, so that the charges at the two edges of a phase nearly
  cancel. The architecture allows 5 fC of injection mismatch between phases.

### On-resistance

The row pdsw_ron in signoff/core.toml measures the path from IPD to SUM (resistor and closed gate)
with 220 nA through it and both ends near 1.1 V (benches/switch_ron.sp, ron_pd_kohm_t). The same deck
prints the resistor alone (r_iso_kohm), and the gate is the difference.

| Corner | Path (kOhm) | Resistor (kOhm) | Gate (kOhm) |
|---|---|---|---|
| tt | 37.58 | 30.81 | 6.77 |
| ss_cold | 44.93 | 33.51 | 11.42 |
| ff_hot | 31.60 | 27.83 | 3.77 |

The band is 27 to 50 kOhm.

- The lower bound sits just under the resistor's own low corner (27.8 kOhm at ff_hot), so a short or a
  resistor drawn too short fails it. A path of about 26 kOhm still kept 58.7 deg in RESET.
- The upper bound takes the resistor's high corner and the gate at ss_cold (44.9 kOhm) with about 10 %
  to spare. At 50 kOhm a tester's 50 pF settles with a time constant of 2.5 us, under a third of the
  8 us settling window.

### Charge

benches/pdsw_charge.sp holds SUM at 1.1 V with a source, as an ideal OTA would, and integrates the
source's current, so the photodiode capacitance's share is counted as IPD settles back through the
resistor. No photodiode current flows. One copy is driven by the phase block. A second copy is driven
by ideal lines in the same make-before-break order, 3 us apart, which splits each transition into its
PS and PD edges. The default chgtol of 10 fC would lose charges this small, so the deck sets it to
1e-17.

| Edge, extraction at tt | Charge into SUM (fC) |
|---|---|
| PH_INT rises (phase block) | 0.114 |
| PH_INT falls (phase block) | 0.208 |
| both, against the 5 fC budget | 0.322 |
| PS closes | -0.309 |
| PD opens | 0.156 |
| PD closes | -0.073 |
| PS opens | 0.226 |
| all four | -0.001 |

The SUM gate's own edges are the larger ones, because a PD edge reaches SUM only through the closed
SUM gate. On the schematic the phase-driven copy gives 0.281 fC in all. A step above 0.2 ns moves the
phase-driven figures by about 0.03 fC, so the deck runs at 0.2 ns.

### Layout

layout/pdsw.py draws the gates as a mirrored pair about PDI, nfets in one row and pfets in a row above,
with each terminal's nfet and pfet strips joined straight across the channel on m1. SUM is the left
column, 3.7 um of m1 that crosses nothing, and VDUM is the right one. The gate contacts are at the
outer edges (nfets below, pfets above), and the drives leave on m2 stubs across the VSSA and VDDA
rails, so no drive line enters the channel. The resistor is drawn upright by core's primitive and
turned to lie along the channel, PDI end first, and PDI reaches it on m2 over the VDUM strap.

The extraction gives 35 aF from PS and 49 aF from PSB to SUM, against 34 and 49 aF from PD and PDB
to VDUM. The cell measures 38.17 x 7.05 um (269.1 um2).
