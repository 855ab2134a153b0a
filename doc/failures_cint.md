## Sixteen plates of equal area read 0.9 % high (cint)
- **Failed:** the first array, 16 plates of 25.625 um (the area of one 102.5 um plate), read 21.26 pF
  at tt on its schematic against 21.07 pF for the single plate (cint_cap, --schematic).
- **Cause:** the MIM model widens every plate's w and l by its edge term (sw_cap_mim_dw, 0.15 um at
  tt and 0.245 um at the high corner), so cutting the plate into 16 adds that edge 16 times.
- **Fix:** plates of 25.51 um (cells/cint.spice, layout/cint.py), 21.07 pF at tt.

## Extracted Cint 1.73 pF above its MIM (cint)
- **Failed:** the first extraction read 23.0 pF at tt, 1.74 pF of it wiring between SUM and OUT, which
  left the ss_cold value close to any band drawn from the MIM's +-11 % alone.
- **Cause:** Magic counts m4-to-m3 overlap (84 aF/um2, 0.88 pF) under the top plate, where capm
  screens the two in silicon. The m5 shield on OUT adds 0.77 pF over the m4 sheet.
- **Fix:** none to the drawing. The top plate stays the kit's usual full m4 sheet, and the shield stays.
  The row's band takes the drawn wiring (18.5 to 25.7 pF), and the benches that need Cint read it
  from the cint cell, so the model follows the drawn value.
