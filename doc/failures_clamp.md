## Clamp row too slow on the core's extraction (clamp)
- **Failed:** benches/clamp_leak.sp in signoff/core.toml ran for over 18 minutes at tt and had done
  310 of the 461 points of its 10 uA sweep when it was stopped.
- **Cause:** the deck takes PBIAS from the drawn iref, which signoff/core.toml simulates from Magic's
  own extraction (1081 devices). ngspice fell back to gmin stepping at every DC point, about 3.5 s each.
  The merged extraction that signoff/adc.toml uses runs the same deck in 22 s.
- **Fix:** the core row runs benches/clamp_alone.sp, the clamp and the bias cell alone with the
  reference's 100 nA copy as an ideal sink (under 1 s a corner). It reads 1.5028 pA, as clamp_leak.sp
  does, and 72.8 against 73.2 mV for the clamp level at tt.

