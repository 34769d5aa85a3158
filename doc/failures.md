# Design notes on failures

These notes hold the failures met in the design of Siemix, in the order they were met. Each gives what was seen, its cause, the fix and the runs that showed the fix.

## M1 ran 20% short of its current with a plain diode replica

### Symptom

A diode-connected replica of M1 fingers set vb1 at Vds = Vgs, about 0.58 V, while M1 itself sits under the cascode at 0.33 to 0.38 V. M1 carried 1.84 to 1.99 mA in high gain instead of 2.4 mA, and the balun lost about 1.5 dB.

### Cause

The replica and M1 sit at different Vds, and the kit's channel-length modulation at l = 0.13 um turns that difference into current.

### Fix

The replica is a low-voltage cascode stack, one M2 finger with its gate on vcas over one M1 finger, so the replica's M1 finger sees the same Vds as M1. A 71 ohm rsil in the replica's source copies the series loss of the 2.4 nH LS coil model (24 times 2.97 ohm), which otherwise took another 7% of the current. The replica resistor must follow LS if LS changes.

### Verification

The bias operating points then gave 2.24 to 2.47 mA in high gain and 0.95 to 1.05 mA in low power over the four corners, in block runs with the real balun and coils. The commit of these runs was not recorded.

## Low-power mixer gain with fixed rsil loads

### Symptom

The first cut gave 4.98 dB of mixer gain in high gain and 1.5 dB in low power at tt, under the 3 dB low-power floor of the budget.

### Cause

With fixed loads the mixer gain changes between the modes only by the RF pair gm, about 4.4 dB. The load drop at ss_hot (at most 0.38 V with rsil 35% high) caps the load resistance.

### Fix

PMOS bleed sources supply half of each RF pair current, so the loads carry half the current and can be twice as large for the same drop. The bleed reference copies the tail stack (one RF finger under vrf, one tail finger under vtail), so it follows the tail in both modes and at every corner.

### Verification

The mixer block runs then gave 9.9 dB (high gain) and 5.5 dB (low power) at tt, and 7.9 and 3.5 dB at ff_cold, where rsil is 32% low. The tail keeps only 30 to 50 mV beyond Vdsat in high gain, which the mixer_op rows watch. The commit of these runs was not recorded.

## Source noise at 290 K: the resistor temp parameter is an offset

### Symptom

The first noise figure runs put `temp=16.85` on the 50 ohm source resistor to hold it at 290 K. A check deck with the source resistor alone read 0.39 dB instead of 0 dB.

### Cause

In ngspice 45 the instance `temp` of a resistor acts as an offset from the circuit temperature, the same as `dtemp`. 16.85 gave 317 K at 27 C, and -40 gave 260 K.

### Fix

The source resistor is simulated with `noisy=0`, so `.noise` returns only the noise that the circuit adds, referred to the source. The noise factor is then 1 + en^2 / (4 k 290 K 50 ohm), which is the IEEE definition at every corner temperature (`measure::nf_db`). The coils and the circuit stay at the corner temperature.

### Verification

`measure::nf_db` is held by its tcltest cases. No run after the fix was recorded.

## Mixer out of headroom at the fast, hot, low-supply crossing

### Symptom

At ff, 1.08 V, 85 C with wcs passives the first cut's mixer_op read 15.7 mV of margin on the tail and its bleed replica and 0.18 V across the switches in high gain.

### Cause

Two things met there:
- The loads carried half the tail current, so their drop followed rsil up to 0.37 V and the IF common mode fell to 0.71 V, while the fast switches held the quad source near 0.53 V.
- The tail, a 128 um device at 6.25 uA/um, had a Vdsat of 0.177 V hot against only 0.19 V across it.

### Fix

Both parts of the fix are independent of rsil:
- The PMOS bleed now supplies three quarters of each RF pair current (24 times its reference instead of 16), so the loads carry a quarter of the tail and drop 0.2 V at ss_hot. The switch Vds at the crossing rose to 0.30 V.
- The tail is twice as wide (256 um, 3.1 uA/um), with its replicas in the bias block and the bleed stack widened to match, which lowered its Vdsat by about 18 mV at every corner.

A narrower or longer vrf diode was tried first to lift the tail's Vds. The kit's narrow-width and length behaviour made vrf move the wrong way for some sizes and track temperature poorly for long devices, so it was dropped.

### Verification

From `signoff sim bench/crossings.toml mixer_op --schematic` at all eight corners and crossings, the smallest margin at balance in high gain became 33.6 mV (ff_hot_wcs) and the switch Vds at least 0.295 V. Under LO drive (mixer_lo, schematic) the smallest margin at ff_hot_wcs was 44.3 mV. The commit of these runs was not recorded.

## Power-down current through the IF loads

### Symptom

The first wake bench with a power-down current figure read 46.9 uA at tt with en low.

### Cause

Nothing leaked. The mixer loads tie ifp and ifn to vdd, and the next stage's 50 kohm loads return them to vss, so about 23 uA flowed per side whenever the chip was powered down.

### Fix

The mixer runs from its own rail, vmix, fed through a 200 um PMOS header in the power-down block whose gate is pd. The header drops about 6 mV at the high-gain mixer current. In power-down the IF nodes fall to vss and the load path carries nothing.

### Verification

wake_hg at tt then read 0.019 uA with en low and a wake-up of 0.43 us (`signoff sim signoff/siemix.toml wake_hg --schematic`). The commit of this run was not recorded.

## Device quantities frozen in transient

### Symptom

The first mixer_lo bench saved Vds and Vdsat of the RF pair and tail as device quantities (@n...[vds], @n...[vdss]) and took their smallest difference over an IF period of LO drive. The RF pair read 382 mV at ff_hot_wcs, far above its 213 mV at balance.

### Cause

Writing the vectors out showed both quantities constant through the transient while the drain node swung by 0.1 V. With the kit's OSDI models ngspice returns the operating-point values in a transient.

### Fix

Vds comes from the node voltages in the transient, and Vdsat from an operating point taken just before it in the same run. The RF pair and tail gates carry only their DC bias and a small RF swing, so Vdsat barely moves over the LO period. Extracted netlists renumber devices, so the benches find the devices by their nets in the netlist that signoff supplies.

### Verification

No run after the fix was recorded.

## Extracted core too slow to simulate

### Symptom

The first conv_hg run on the extracted balun and bank did not finish its chain transient within the bench's 20 minutes at tt, where the schematic took about 96 s.

### Cause

Three things added up:
- Magic writes every MOS finger as a device of its own (72 in the balun, 280 in the mixer), against one multi-finger device each in the schematic.
- Each folded rsil piece is a device with its own end resistance, thermal node and body capacitance (152 pieces in the bank's eight pull resistors alone). A 10 ns profile of the chain put a third of each step in these devices.
- Every operating point failed its 100 direct Newton iterations and ended in gmin stepping, 15 of its 17 s on the extracted core. The trim search does 16 of them.

### Fix

- `tcl/reduce.tcl` merges fingers with equal nets, width and length into one device with ng fingers and summed width and junction areas, and folds rsil chains of ten or more pieces into one resistor of their summed length, which is what signoff compares with the schematic. The folded bias and pull resistors read 3.5% low (one pair of end contacts for twenty) and carry no DC current. The mixer loads and the balun bias resistor stay piece by piece. signoff's pex check accepts the reduced netlists as extractions of the cells.
- Every deck and configuration sets `noopiter`, so the operating point goes straight to gmin stepping. The node voltages matched the default run to within 0.1 uV at tt.

### Verification

The conv benches then took 460 to 520 s a corner on the extracted core (sign-off run logs), with the trim search at about 20 s. `tcl/reduce.tcl` came in with commit 7eb2ee9.

## Low-power mixer gain after extraction

### Symptom

The mixer's own row holds its conversion gain, tank ends to IF under LO drive, to the worst-corner budget of the Siemix architecture (section Budgets): 5 dB in high gain and 3 dB in low power. On the schematic the low-power figure was 5.2 dB at tt and 3.0 dB at ff_cold. The extracted mixer of commit 7eb2ee9 (`signoff run signoff/siemix_mixer.toml`, attempt 1) gave 3.9 dB at tt and 1.93 dB at ff_cold, so the row was missed at ff_cold. High gain lost 0.7 dB and still read 7.2 dB there. The chain rows were unaffected: the low-power conversion gain stayed at 19.5 dB or more at the four corners and the crossings on the extracted core.

### Cause

From the schematic against the extracted runs: the PMOS bleed takes three quarters of each RF pair current (the R10 fix), so in low power each switch pair carries only 50 uA and its input conductance is low. The quad source nodes (drainp, drainn) carry 90 fF of extracted wiring on top of the RF pair, switch and bleed junctions, and that capacitance takes a larger share of the RF current at 1.575 GHz when the switches are slow to accept it. ff_cold is worst because its loads are 32% low.

A schematic run at ff_cold (`signoff sim ... mixer_lo --schematic`, scratch copy of the mixer) with the first cut's 16-times bleed in both modes gave 4.23 dB in low power against 3.13 dB with the 24-times bleed, and 8.28 dB against 7.73 dB in high gain. With the extraction's 1.2 dB loss that is only about 3.0 dB, so a mode-dependent bleed must go lower than 16 times in low power.

### Fix

Attempt 2 makes the bleed depend on the mode. A second PMOS reference diode (2 um, like the first) sits beside the reference, and a small PMOS switch driven by hg connects its source in low power only. The bleed sources then mirror 12 times the reference current instead of 24 times, so in low power each switch pair carries half of its side current instead of a quarter, and its input conductance is twice as high against the quad-source wiring. High gain is unchanged. The mixer gains an hg port, drawn as a Metal2 pin on the right edge, and the two devices sit in the bleed's n-well beside the bleed sources, so the quad-source wiring is untouched.

Schematic runs at ff_cold with the low-power bleed at 0, 4 and 8 times gave 4.51, 4.46 and 4.40 dB. At ff_hot_wcs the bleed switched off entirely let the IF common mode fall to 0.69 V in low power and gave only 4.79 dB.

The first version of the fix (commit 01dd1e3) used 8 times. A review of that change found two faults that `mixer_lo` does not show:
- The switch Vds at balance in low power was 0.238 V at ff_hot_wcs against the 0.25 V of the headroom rows, because the loads then carry three quarters of each side current.
- `mixer_op` held the new mode switch, which works in the linear region, and in high gain the cut-off diode, whose source floats at leakage levels, to the 20 mV saturation margin, so the locked-corner margin rows failed.

The bleed was set to 12 times in low power (commit 500a763). `mixer_op` leaves out devices gated by hg and, in high gain, the branch they cut off (and prints what it left out), and the mixer's configuration now holds the headroom rows of `mixer_op` at ff_hot_wcs as well.

### Verification

Runs on the extracted mixer of the 12-times layout (`signoff sim`, extracted core): `mixer_lo` at ff_cold gave 7.16 dB in high gain and 3.86 dB in low power, with 100 mV of margin. `mixer_op` at ff_hot_wcs gave a switch Vds of 0.288 V (high gain) and 0.268 V (low power), an IF common mode of 0.83 V in low power and at least 33 mV of margin, and at tt and ss_hot the high-gain margins of 52.8 and 43.6 mV are those of the layout before the change. The figures of every corner came from the sign-off run that the README then named.

## Power-down current at the fast, hot crossing

### Symptom

The own power-down rows hold the supply current with en low to 1 uA. The wake benches hold them at the four locked corners, where the extracted chip drew at most 0.022 uA (ff_cold). At the crossing of fast MOS with high-resistance passives, hot and at 1.08 V (ff_hot_wcs), `signoff sim bench/crossings.toml wake_hg` and `wake_lp` on the extracted core of commit 130003e gave 1.009 and 1.008 uA, so the rows were missed there. The figure was first seen in an operating point of the chip.

### Cause

An operating point of the same deck with en low showed that the 200 um mixer supply header (l = 0.13 um) leaked 0.55 uA at 85 C on fast silicon. That current lifts vmix to 14 mV, and the next stage's 50 kohm loads on ifp and ifn return it to vss through the mixer loads. The remaining 0.46 uA is spread over the other blocks.

### Fix

The header is drawn at l = 0.18 um. In the same operating point the header then leaks 0.18 uA and the chip 0.63 uA, while the header's drop with en high grows from 8.4 to 13.1 mV at 0.88 mA (0.25 um would leak 0.10 uA for an 18.9 mV drop). The bias and power-down blocks were schematic only, so no layout changed.

### Verification

With the 0.18 um header, `wake_hg` and `wake_lp` at ff_hot_wcs on the extracted core gave 0.635 and 0.633 uA with unchanged wake-up times (0.31 and 0.37 us), and `mixer_op` kept every headroom row. At ff_hot_wcs the low-power switch Vds went from 0.268 to 0.266 V, and at ss_hot the smallest high-gain margin from 43.6 to 39.3 mV. These runs were made on the working tree just before commit 9630d46, which carries the change. The wake benches do not run at the crossings in CI, so these are the row's only figures there.

## Largest bank step over 20 MHz

### Symptom

With equal capacitance steps the extracted bank gave 246 to 249 MHz of range and a largest step of 20.45 to 21.77 MHz, always between codes 0 and 1, against the architecture's 240 MHz and 20 MHz.

### Cause

A frequency step grows with the cube of the frequency, so equal capacitance steps spend the 20 MHz at code 0 and leave the steps near code 15 at 13 MHz. Equal capacitance steps are the wrong target. The range is set by the total section capacitance, while the largest step is set by the LSB at the top of the band and by the carries into codes 2, 4 and 8.

The section ratios also follow the cmim corner, because the 10 kohm rsil pull resistors put about 60 fF on every switch node whatever the section size. The LSB therefore weighs relatively more with wcs cmim and the MSB more with bcs cmim, by about 2% between the two.

### Fix

The section plates were sized on the extracted bank so that the steps into codes 1, 2, 4 and 8 each sit just under 20 MHz at their worst corner (commit f390d4d). The sections above the LSB now carry about 2.05, 4.13 and 8.4 times its capacitance at tt. A bank-only AC characterisation at all eight corners and crossings was fed into a tank model calibrated on the tune records, and each candidate was then checked with `make tune`.

| Attempt | Plates (um) | Largest step | Smallest range |
|---|---|---|---|
| 1 | 7.16, 9.58, 13.05, 18.12 | 20.17 MHz (ff_hot_wcs, low power) | 241.03 MHz |
| 2 | 7.14, 9.56, 13.02, 18.10 | 20.02 MHz (ff_hot_wcs, low power) | 240.30 MHz |
| 3 | 7.14 by 7.13, 9.56 by 9.55, 13.02 by 13.01, 18.10 | 19.99 MHz (ff_hot_wcs, low power) | 240.20 MHz (ss_cold, low power) |

The calibrated model puts the best joint point of a 4-bit binary bank over these corners near 20.0 MHz with 240.3 MHz of range, so no sizing gives real margin on both. With ideal pull resistors the model gains only about 1.7 MHz of range. A plate trim of 0.01 um moves the largest step by about 0.05 MHz, which is why the third attempt trims one plate edge rather than both.

### Verification

The third attempt met both figures at every corner and crossing in both modes (16 tune records), with 0.01 MHz and 0.2 MHz to spare.

The first clean-clone run of this bank held the step in the bank configuration and failed there, with 20.07 to 20.16 MHz (commit d351245). That configuration simulates the balun and the mixer from their schematics, which carry less capacitance than their drawn cells, so the band sits higher and every step is larger. The row now sits in the main configuration, which simulates the whole extracted core (commit eb2c81a).

### On the routed core

The top cell adds the tank routes between the balun, the bank and the mixer, and the extracted bias and power-down blocks. With the plates of attempt 3 the whole extracted core gave 239.86 MHz of range at ss_hot and 238.77 MHz at ss_cold in low power, against 240 MHz. The routes put about 11 fF more on each tank end than the three drawn cells alone (101.5 against 90.6 fF on outp), of which about 7 fF is to vss. Every figure below is from the `bank` bench of the main configuration on the extracted core at the four locked corners in both modes, and the last row also from the 16 tune records of `make tune` on commit 406a611.

| Attempt | Change | Smallest range | Largest step |
|---|---|---|---|
| 4 | plates of attempt 3, tank routes 4 um wide | 238.77 MHz (ss_cold, low power) | 19.88 MHz (ff_cold, low power) |
| 5 | tank routes 2 um wide, 4 um only where they land on a pin | 238.93 MHz (ss_cold, low power) | 19.90 MHz (ff_cold, low power) |
| 6 | every plate 0.25% longer (7.15, 9.57, 13.04, 18.15 um) | 239.47 MHz (ss_cold, low power) | 19.99 MHz (ff_cold, low power) |
| 7 | the MSB plate back to 18.12 um | 239.28 MHz (ss_cold, low power); 239.28 to 241.84 MHz in the 16 tune records | 19.91 MHz (ff_cold, low power); 19.92 MHz (ff_hot_wcs, low power) in the tune records |

Narrowing the routes saved only 1.3 fF a side. In attempt 7 each of the steps into codes 1, 2, 4 and 8 lies within 0.3 MHz of 20 MHz at its worst corner, so a longer plate that adds range at ss_cold pushes one of them past 20 MHz. Attempt 7 is kept, because it holds the largest step with 0.08 MHz to spare and the range at tt, ss_hot and ff_cold. The range at ss_cold stays 0.7 MHz short as an open item. The tuned codes keep at least one code of room at every corner and crossing, which is what the range is planned for. More range at the same largest step needs another bank, such as a fifth bit or a segmented MSB.

## Mixer headroom under mismatch

### Symptom

Thirty fixed-seed mismatch samples of `mixer_op` on the extracted core of the signed-off mixer missed the own headroom rows in about a third of the samples. At ff_hot_wcs the low-power switch Vds fell to 0.234 V and the high-gain margin to -13.4 mV, and at ss_hot the high-gain margin fell to -19.5 mV. We ran the same samples again with `signoff sim signoff/siemix_mixer.toml mixer_op --corner ss_hot,ff_hot_wcs --samples 30` before changing anything:

| Figure | ss_hot | ff_hot_wcs |
|---|---|---|
| IF common mode, high gain, sigma | 31 mV | 31 mV |
| Smallest margin, high gain, worst sample | -15.5 mV | -8.4 mV |
| Switch Vds, worst sample, high gain / low power | 0.334 / 0.338 V | 0.234 / 0.235 V |

### Cause

Three things met:
- The load current is the tail current less the bleed, and in high gain the bleed is three quarters of it, so a bleed error reaches the load current three times over. The tail came from a two-finger replica in the bias block and the bleed from a two-finger tail copy and a 2 um PMOS diode in the mixer, each with 4 to 5% of current sigma. The load current spread by about 15%, which is 30 mV of IF common mode.
- The tail's Vds is vrf less the RF pair's Vgs, and vrf came from one 0.25/0.13 um diode with 22 mV of threshold sigma against 33 mV of nominal tail margin at ff_hot_wcs. The bleed stack's tail copy sits at the same Vds and failed first.
- The RF copy of the bleed stack had its drain one PMOS Vsg below the mixer rail, 0.40 V at ss_hot, which left it 39 mV beyond Vdsat before any mismatch.

### Fix

- The bleed stack is a 1/16 copy of the tail stack (eight tail fingers under four RF fingers) and the bias block's tail replica is the same size, so each copy holds about 2% of current sigma. The PMOS reference diodes are 12.8 um and the bleed sources 76.8 um, both at L 0.3 um. The short wide PMOS lower Vsg, so the RF copy keeps 111 mV beyond Vdsat at ss_hot on the schematic.
- vrf comes from four of the old diodes in parallel (11 mV of sigma). In high gain they carry 62.5 uA instead of 50 uA, which lifts vrf by about 26 mV and gives the tail 64 mV at ff_hot_wcs. Low power keeps 40 uA, because its lower tail Vdsat needs less and the RF pair gets the room.
- The low-power bleed is half of each side current instead of 37%, which lifts the low-power IF common mode by about 45 mV at ff_hot_wcs.
- The lifted vrf costs the RF pair the same 26 mV, so the LO common mode moved down to the centre of the window common to every corner and crossing (`doc/lo_window.md`).

A bleed stack with no RF copy, its tail copy on the PMOS diode, was tried on the schematic first. Its tail copy then sat at 0.4 to 0.7 V against the tail's 0.2 V, and the extra channel-length current lifted the IF common mode by 80 to 140 mV depending on the corner, so far that the switch Vds fell to 0.20 V at ff_cold in high gain.

### Verification

`signoff run signoff/siemix_mixer.toml` on the extracted mixer of the fix, with the LO common mode at 0.93 V, met all 25 rows in the clean-clone run of commit a3256a2. Over 30 samples:

| Figure | ss_hot | ff_hot_wcs |
|---|---|---|
| IF common mode, high gain, sigma | 17.7 mV | 17.2 mV |
| Smallest margin at balance, high gain, worst sample | 46.3 mV | 46.1 mV |
| Smallest margin under LO drive, high gain, worst sample | 69.5 mV | 52.4 mV |
| Switch Vds, worst sample, high gain / low power | 0.379 / 0.394 V | 0.280 / 0.292 V |

The mixer's own low-power gain under LO drive at ff_cold fell from 3.86 to 3.33 dB in the same run, against its 3 dB row.

## The first top cell failed LVS and DRC

### Symptom

The first `siemix_core` drawn by `layout/siemix_core.tcl` failed the kit's LVS through `signoff run signoff/siemix_core.toml --only drc,lvs`: outp and outn each carried a cap_cmim top plate, an rsil end and an RF gate instead of the mixer's input plate, and iref was shorted to pd. DRC found two Metal2 spacing errors beside the bias cell's left edge, and a later version of the tank pair two TopMetal1 notches where the 2 um runs left the bank rails.

### Cause

Above the mixer's input pins the TopMetal1 is the RF gate plate (gatep, gaten), and the pair landed on it; the input plate is the Metal5 under it. The via of the iref pin sat at the pin's centre, inside the bias cell, where its Metal2 pad met the cell's pd line. The narrow tank run began inside the end of the 4 um rail and left a notch under 1.64 um.

### Fix

The pair now ends on TopMetal1 below the mixer and comes up into the pin on Metal5. Every Metal3 pin on a cell's left edge is extended 1 um out of the cell and takes its via there. The tank run keeps the rail's 4 um width up to the jog.

### Verification

DRC and LVS of `signoff/siemix_core.toml` passed on the working tree that became commit 406a611, and in every clean-clone run since (abf54c9, f2e899b, 7f27231, 0dc84ff).

## Generated resistors lost their EXTBlock in the top cell's GDS

### Symptom

A top cell that held the drawn mixer extracted with no rsil at all: signoff reported the resistors without EXTBlock (111/0), so they were no devices, while the mixer's own GDS from the same Magic run held every EXTBlock.

### Cause

In one Magic session, a generated rsil cell that has already been written to one GDS loses its EXTBlock in the next GDS that holds it. Reading the cell back from its `.mag` file restores it.

### Fix

`layout/build.tcl` flushes every generated device cell, reading it back from disk, after the five blocks are written and before the top cell is built.

### Verification

The top cell's GDS carries the rsil EXTBlock of every block, and its LVS matched in the clean-clone runs of abf54c9, f2e899b, 7f27231 and 0dc84ff.
