## Start-up logic's tap too close to the sense ring (bias layout)
- **Failed:** `signoff run signoff/core.toml --only drc,lvs`: KLayout psdm.1 (psdm spacing 0.38 um) at
  two places on the bias block's first drawing.
- **Cause:** the inverters' substrate tap sat 0.6 um above the sense ring, so its psdm came within
  0.34 um of the ring's psdm.
- **Fix:** the inverters and the boost switch moved 0.3 um up in layout/bias.py. The tap is joined to
  the ring on m1 as before.

## Via stacks with too little m3 (bias layout)
- **Failed:** the same run: KLayout m3.6 (3 places) and Magic met3.6 (9 edges), m3 area under
  0.24 um2.
- **Cause:** the three m1-to-m4 stacks (NBIAS at its capacitor, VDDA at the two capacitors' top plates)
  were 0.4 x 0.4 um, which leaves an m3 island of 0.16 um2 where no m3 wire continues.
- **Fix:** m1-to-m4 stacks are 0.5 x 0.5 um (0.25 um2). DRC in KLayout and Magic is then clean.
