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

## On the routed core

The top cell adds the tank routes between the balun, the bank and the mixer, and the extracted bias and power-down blocks. With the plates of attempt 3 the whole extracted core gave 239.86 MHz of range at ss_hot and 238.77 MHz at ss_cold in low power, against 240 MHz. The routes put about 11 fF more on each tank end than the three drawn cells alone (101.5 against 90.6 fF on outp), of which about 7 fF is to vss. Every figure below is from the `bank` bench of the main configuration on the extracted core at the four locked corners in both modes, and the last row also from the 16 records of `make tune`.

| Attempt | Change | Smallest range | Largest step |
|---|---|---|---|
| 4 | plates of attempt 3, tank routes 4 um wide | 238.77 MHz (ss_cold, low power) | 19.88 MHz (ff_cold, low power) |
| 5 | tank routes 2 um wide, 4 um only where they land on a pin | 238.93 MHz (ss_cold, low power) | 19.90 MHz (ff_cold, low power) |
| 6 | every plate 0.25% longer (7.15, 9.57, 13.04, 18.15 um) | 239.47 MHz (ss_cold, low power) | 19.99 MHz (ff_cold, low power) |
| 7 | the MSB plate back to 18.12 um | 239.28 MHz (ss_cold, low power); 239.28 to 241.84 MHz in the 16 records | 19.91 MHz (ff_cold, low power); 19.92 MHz (ff_hot_wcs, low power) in the records |

Narrowing the routes saved only 1.3 fF a side. In attempt 7 each of the steps into codes 1, 2, 4 and 8 lies within 0.3 MHz of 20 MHz at its worst corner, so a longer plate that adds range at ss_cold pushes one of them past 20 MHz. Attempt 7 is kept, because it holds the largest step with 0.08 MHz to spare and the range at tt, ss_hot and ff_cold, and the range at ss_cold stays 0.7 MHz short as an open item. The tuned codes keep at least one code of room at every corner and crossing, which is what the range is planned for. More range at the same largest step needs another bank, such as a fifth bit or a segmented MSB.
