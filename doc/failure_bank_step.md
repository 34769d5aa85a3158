# Largest bank step over 20 MHz

## Case

With equal capacitance steps the extracted bank gave 246 to 249 MHz of range and a largest step of 20.45 to 21.77 MHz, always between codes 0 and 1, against the architecture's 240 MHz and 20 MHz. A frequency step grows with the cube of the frequency, so equal capacitance steps spend the 20 MHz at code 0 and leave the steps near code 15 at 13 MHz.

## Cause

Equal capacitance steps are the wrong target. The range is set by the total section capacitance, while the largest step is set by the LSB at the top of the band and by the carries into codes 2, 4 and 8. The section ratios also follow the cmim corner, because the 10 kohm rsil pull resistors put about 60 fF on every switch node whatever the section size. The LSB therefore weighs relatively more with wcs cmim and the MSB more with bcs cmim, by about 2% between the two.

## Fix

The section plates were sized on the extracted bank so that the steps into codes 1, 2, 4 and 8 each sit just under 20 MHz at their worst corner. The sections above the LSB now carry about 2.05, 4.13 and 8.4 times its capacitance at tt. A bank-only AC characterisation at all eight corners and crossings was fed into a tank model calibrated on the tune records, and each candidate was then checked with `make tune`.

| Attempt | Plates (um) | Largest step | Smallest range |
|---|---|---|---|
| 1 | 7.16, 9.58, 13.05, 18.12 | 20.17 MHz (ff_hot_wcs, low power) | 241.03 MHz |
| 2 | 7.14, 9.56, 13.02, 18.10 | 20.02 MHz (ff_hot_wcs, low power) | 240.30 MHz |
| 3 | 7.14 by 7.13, 9.56 by 9.55, 13.02 by 13.01, 18.10 | 19.99 MHz (ff_hot_wcs, low power) | 240.20 MHz (ss_cold, low power) |

The third attempt meets both figures in all 16 records, with 0.01 MHz and 0.2 MHz to spare. The calibrated model puts the best joint point of a 4-bit binary bank over these corners near 20.0 MHz with 240.3 MHz of range, so no sizing gives real margin on both. With ideal pull resistors the model gains only about 1.7 MHz of range. A plate trim of 0.01 um moves the largest step by about 0.05 MHz, which is why the third attempt trims one plate edge rather than both.

The first clean-clone run of this bank held the step in the bank configuration and failed there, with 20.07 to 20.16 MHz (commit d351245). That configuration simulates the balun and the mixer from their schematics, which carry less capacitance than their drawn cells, so the band sits higher and every step is larger. The row now sits in the main configuration, which simulates the whole extracted core.
