## Comparator delay tripled on the extraction (cmp)
- **Failed:** cmp_delay at tt on the first drawn cmp: 280 ns against 62.7 ns on the schematic, with
  the same 3.1 fF MIM.
- **Cause:** wiring on the high-impedance nodes. A and D ran on neighbouring tracks in both channels
  (2.3 fF between them, which opposes the trip feedback), and A had a second track over the PMOS row.
  A carries about 6 fF of wiring and Y about 7 fF in any arrangement, and the trip feedback no longer
  outweighed the Miller charge.
- **Fix:** A leaves the mirror's middle strip straight down on m3 and meets XMP7's gate on a short
  spur, the pair's A strips sit side by side in the middle, and A's only track neighbour is VDDA:
  181 ns at tt with the 3.1 fF MIM. The rest is the feedback's sizing below.

## Comparator delay spread over the passive corners (cmp)
- **Failed:** the delay spans 7.7 to 102.2 ns over the corners and crossings on the schematic, against
  100 ns at most and 40 ns of change.
- **Cause:** the trip feedback was a 1 x 1.2 um MIM. At that size its perimeter term dominates, and
  the kit moves it from 3.11 fF to 4.01 fF (cap high) and 2.36 fF (cap low), while the gate
  capacitances it works against stay within a few percent.
- **Attempts,** each on the extraction, delay_ns of benches/cmp_delay.sp (corners tt, ss_cold, ff_hot;
  crossings ss 1.9 V 0 C R/C high, ff 1.7 V 70 C low, ss 1.7 V 70 C high, ff 1.9 V 0 C low, ss 1.7 V
  0 C low, ff 1.9 V 70 C high), and delay_slow_ns of benches/cmp_delay_slow.sp (GAIN 0 into 23.54 pF):

  | XCF | tt | ss_cold | ff_hot | ss 1.9 0 H | ff 1.7 70 L | ss 1.7 70 H | ff 1.9 0 L | ss 1.7 0 L | ff 1.9 70 H | slow, lowest |
  |---|---|---|---|---|---|---|---|---|---|---|
  | 1. MIM w=3 l=1.2 (8.5 fF) | 62.8 | 43.4 | 84.0 | 42.1 | 82.8 | 19.4 | 98.3 | 122.3 | -28.3 | -53.2 (ff 1.9 70 H) |
  | 2. pfet W=1 L=1, accumulation | 74.7 | | 82.6 | | | | | 102.3 | 55.7 | |
  | 3. pfet W=1 L=1.15 | | | | | | | | 87.2 | 27.8 | 10.8 (ff 1.9 70 H) |
  | 4. pfet W=1 L=1.1, drawn | 56.7 | 61.3 | 62.4 | 58.8 | 64.8 | 49.5 | 66.3 | 88.6 | 29.6 | 10.8 (ff 1.9 70 H) |

  Attempts 2 and 3 put the pfet in place of the MIM in the netlist extracted with the MIM; attempt 1
  resized the MIM there. Attempt 4 is the drawn block (layout/cmp.py), run from its own extraction.
- **Fix (kept):** XCF is a pfet W=1 L=1.1 in its own well, gate on Y and diffusions, tap and well on
  D, in accumulation until the trip. The delay is 49.5 to 66.3 ns over the three corners and the four
  crossings whose resistor and capacitor corners go with the process, and 29.6 to 88.6 ns over all
  nine: at most 100 ns everywhere, and never ahead of the static threshold on the slowest ramp (10.8
  ns at least).
- **Still open:** 59 ns of change against 40. What is left comes from the two crossings that pair a
  process with the other passive corner (ss with R/C low, ff with R/C high), through Cint's slope and
  the pedestal resistors, which the feedback capacitor no longer sets. A larger XCF lowers the
  ss, R/C-low delay but widens the spread (attempt 3 against 4), and a smaller one does the reverse
  (attempt 2).
