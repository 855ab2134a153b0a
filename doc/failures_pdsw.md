## Injected charge moved with the time step (pdsw charge bench)
- **Failed:** the first charge deck read SUM's charge off an ideal integrator (a 1e6 gain on 21 pF,
  OUT near 1.1 V). Between a 1 ns and a 0.1 ns step at tt, q_int_start_fc went from 0.187 to 0.126
  and the PS-closing edge from -0.077 to -0.169 fC. A bleed from SUM to VCM instead put OUT at about
  400 V, and every charge came out in whole femtocoulombs.
- **Cause:** OUT sat near 1.1 V, where the solver's relative tolerance is 1.1 mV (23 fC on 21 pF), and
  still 0.23 fC at reltol 1e-5. The default chgtol of 10 fC is also far above the charges measured.
  With the bleed, SUM's 0.4 pA of leakage through 1 GOhm, times the gain, set OUT's level.
- **Fix:** SUM is held by a 1.1 V source whose current is integrated on 1 pF near 0 V (1 mV a
  femtocoulomb), with chgtol at 1e-17 and a 0.2 ns step (benches/pdsw_charge.sp). The split edges then
  agree within 0.006 fC between 1 ns and 0.2 ns steps, and the phase-driven total (0.322 fC) within
  0.003 fC between 0.2 ns and 0.1 ns.

## First drawing too tall for its picture (pdsw layout)
- **Failed:** with the resistor upright beside the gates, the cell's picture at 600 px wide was 4041 px
  tall and 61 kB.
- **Cause:** the resistor and its heads, 34 um long, are about five times the height of the gate block.
- **Fix:** the resistor is turned to lie along the channel, PDI end first (layout/pdsw.py). The cell
  is 38.17 x 7.05 um and its picture 600 x 111 px, 3.9 kB.
