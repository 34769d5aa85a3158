# Siemix

Siemix is the in-phase receive path of a duty-cycled GNSS L1 front end in IHP SG13G2. It takes 1575.42 MHz from a 50 ohm source and delivers a differential IF at 4.092 MHz. An inductively degenerated cascode stage drives one end of a centre-tapped tank whose tap sits at vdd, so the two tank ends swing 180 degrees apart and feed a double-balanced Gilbert mixer directly. A 4-bit cmim bank across the tank ends tunes the band. Cascode current mirrors from a 4 uA reference set a high-gain or a low-power mode, and a power-down block gates the mirrors, clamps every bias node and switches off the mixer's supply rail.

The circuit is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim. The coils LG, LS and the tapped tank are the locked lumped models with a Q of 8 and a tap coupling of 0.8, outside the drawn core. The balun, the bank and the mixer are drawn in `layout/core.tcl` with the kit's Magic device generators, pass the kit's DRC and LVS through `signoff`, and every row is judged on their extracted netlists. The bias and power-down blocks stay schematic.

```
              CB      LG                 outp ──┬────────────┬──────── Gilbert ── ifp
 rfin ──┤├──┬──[coil]──┬── M1 + cascode M2 ─────┤ tapped     │ bank    mixer  ── ifn
            │          │ CEX        │           │ tank       │ 4 bit    │  │
          rsil        src ──[LS]── vss          ├─ tap = vdd │          lop lon
            │                                   │            │
           vb1                           outn ──┴── dummy ───┴────────
 iref ── bias block ── vb1 vcas vrf vtail       en, mode ── power-down block ── vmix header
 code3..code0 ── bank inverters
```

## Results

The figures below are from `signoff run` on each configuration in `signoff/` at commit 7eb2ee9. The balun, bank and mixer were simulated from their extracted layouts, reduced as described under Drawn core, and bias and power-down from their schematics, with the locked lumped coils. signoff's own table prints these rows as "met on the schematic"; its cell listing of every run shows the three drawn blocks as extracted by the project and only bias and power-down as schematic. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The verdict of `signoff/siemix.toml` was SIGNOFF OPEN, because the model bench does not exist yet, the balun and bank configurations gave SIGNOFF PASS, and the mixer's configuration failed its own low-power gain row (see Open items). With that row then listed in `signoff/pending`, the clean-clone `.ci/run` that followed read SIGNOFF OPEN for the mixer with the same figures, and took 22 minutes on 8 cores.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| High-gain conversion gain, tuned code | at least 18 dB | 29.3 dB | 27.9 dB (ff_cold) | conv_hg |
| Low-power conversion gain, tuned code | at least 12 dB | 20.9 dB | 19.7 dB (ff_cold) | conv_lp |
| High-gain S11, 1545 to 1605 MHz | at most -10 dB | -19.7 dB | -13.4 dB (ff_cold) | s11_hg |
| Balun phase difference, high gain | 180 +/- 8 deg | 183.2 deg | 184.7 deg (ss_cold) | phase_hg |
| Balun phase difference, low power | 180 +/- 8 deg | 183.2 deg | 184.6 deg (ss_cold) | phase_lp |
| Balun phase, 30 mismatch samples at tt | 180 +/- 8 deg | 183.18 to 183.29 deg (hg), 183.13 to 183.21 deg (lp) | | phase_hg, phase_lp |
| Balun noise figure, high gain | at most 5.5 dB | 3.1 dB | 4.0 dB (ss_hot) | nf_hg |
| Wake-up, en to gain within 1 dB | at most 2 us | 0.43 us (hg), 0.37 us (lp) | 0.43 us | wake_hg, wake_lp |
| High-gain supply current | at most 4.5 mA at tt | 3.46 mA | | conv_hg |
| Low-power supply current | | 1.58 mA | | conv_lp |
| Amplitude imbalance (stretch) | below 1.5 dB | 0.16 dB | 0.36 dB (ff_cold, lp) | phase_hg, phase_lp |
| Low-power S11 (stretch) | below -10 dB | -17.7 dB | -12.7 dB (ss_hot) | s11_lp |

The project's own rows, from the same runs:

| Figure | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| Mixer Vds minus Vdsat at balance, smallest device | at least 20 mV | 52.8 mV (hg) | 43.6 mV (ss_hot, hg) | mixer_op |
| IF common mode | at least 0.70 V | 1.04 V (hg) | 0.87 V (ss_hot, hg) | mixer_op |
| Switch Vds at balance | at least 0.25 V | 0.54 V (hg) | 0.39 V (ss_hot, hg) | mixer_op |
| Tuned bank code | 1 to 14 | 6 | 2 (ss_hot, ss_cold) and 10 (ff_cold) | conv_hg, conv_lp |
| Supply current with en low | at most 1 uA | 0.019 uA | 0.022 uA (ff_cold) | wake_hg, wake_lp |
| Own LU.b and wide-metal spacing counts | 0 | 0 on every rule | | layout_rules |
| RF pair and tail Vds minus Vdsat under LO drive | at least 20 mV | 59.3 mV (hg) | 43.7 mV (ff_hot_wcs, hg) | mixer_lo |
| Mixer conversion gain under LO drive, high gain | at least 5 dB | 9.0 dB | 7.2 dB (ff_cold) | mixer_lo |
| Mixer conversion gain under LO drive, low power | at least 3 dB | 3.8 dB | 1.93 dB (ff_cold), missed | mixer_lo |
| Balun ring kept over 3 ns after a charge kick | at most 0.5 | 0.29 | 0.42 (ss_hot, a 3.5 ns decay) | ring |
| Smallest real part of the input impedance, 0.1 to 200 GHz | above 0 ohm | 0.36 ohm | 0.29 ohm (ss_hot) | ring |
| Bank range, code 0 to 15, high gain | at least 240 MHz | 251 MHz | 250 MHz (ss_hot) | bank |

The mixer rows run at tt, ss_hot, ff_cold and ff_hot_wcs, the balun and bank rows at tt, ss_hot and ff_cold. The smallest real part of the input impedance falls toward zero at the top of the sweep because the pad-side capacitance shunts the input; it stays positive. The largest bank step was 20.7 to 21.9 MHz against the architecture's 20 MHz, which is printed and not held by a row. Both faults are caught: the swapped tank pins read 358.8 to 359.2 degrees on phase_hg, and the missing balun tie fails the own LU.b row.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfin | input | RF from 50 ohm, DC blocked inside |
| lop, lon | input | LO, DC coupled to the switching quad |
| ifp, ifn | output | differential IF, each loaded by 50 kohm and 100 fF |
| iref | input | 4 uA pushed into the pin |
| en | input | 1 runs, 0 powers down |
| mode | input | 1 high gain, 0 low power |
| code3 to code0 | input | bank code, code0 is the LSB, a 1 adds capacitance |

The LO is a 1571.328 MHz sine of 300 mV peak on each side from 50 ohm per side, at a common mode of 0.95 V. In power-down the mixer rail (vmix) is cut by a PMOS header, so the next stage's IF loads draw nothing through the mixer loads and ifp and ifn fall to vss. The bench's 4 uA reference is not drawn from vdd and is dumped to vss in power-down; the system should switch it off as well.

The LO common-mode window under LO drive, over which the RF pair and the tail keep 20 mV beyond Vdsat in both modes, was swept on the schematic from 0.55 to 1.15 V in 0.1 V steps (`doc/crossings_schematic.md`). Its lower edge lies between 0.55 and 0.65 V at tt, ff_cold, ff_hot_wcs and ff_cold_wcs and between 0.65 and 0.75 V at ss_hot, ss_cold, ss_hot_bcs and ss_cold_bcs. No upper edge was reached by 1.15 V, where the switches' Vds at balance, held by `mixer_op` at the stated 0.95 V, sets the limit instead. The sweep was not run on the extracted core, for its CPU time.

## Measurement

Gain is the DFT at 4.092 MHz of v(ifp) - v(ifn) over half the DFT at 1575.42 MHz of the source's open-circuit voltage, both over the last two of three IF periods (one IF period is exactly 385 RF and 384 LO periods). The source is 2 mV open circuit, so a matched pin sees 1 mV. The gain is referred to the available source voltage and not to the pin, so that a poor input match costs gain as it does in the system (review finding R9). The conv benches also print `gain_pin_db`, referred to the pin voltage.

The noise figure is taken with the source resistor noiseless, so that .noise returns only the noise the circuit adds, and the source noise is set at 290 K. Wake-up follows the sliding-window method of the review table, and the wake benches also print the supply current with en low, averaged over 96 LO periods before en rises. The mixer's headroom under LO drive (`mixer_lo`) takes Vds from the node voltages over one IF period and Vdsat from the operating point just before it, because the kit's OSDI device quantities keep their operating-point values in a transient. Measurement procedures are in `tcl/measure.tcl` with tcltest cases under `tests/`.

## Use

Two commands set up and run everything on a machine with the tools below:

    make sim BENCH=conv CORNER=tt MODE=hg CODE=6
    make test

`make sim` runs one bench on the schematic through `signoff sim`, and `make post` runs it on the extracted core. BENCH is one of conv, s11, nf, phase, wake, mixer_op, mixer_lo, ring, bank; CORNER is tt, ss or ff (every locked corner of that process) or a corner's or crossing's full name; MODE is hg or lp; CODE 0 to 15 forces the bank code, and without it the conv bench runs its trim search. An unknown name or a code out of range stops with a message and runs nothing. `make test` builds the core and its extraction, runs the tcltests (`tclsh tests/all.tcl`, which ends with a line `N passed, N failed`) and then `signoff run` on every configuration in `signoff/`.

| Target | Does |
|---|---|
| `make layout` | draws the three cells with Magic into `build/gds` |
| `make drc`, `make lvs` | the kit's DRC and LVS of each drawn cell through its `signoff/siemix_*.toml` |
| `make pex` | Magic's extraction through `signoff extract`, reduced by `tcl/reduce.tcl` into `build/pex` |
| `make post` | one bench on the extracted core |
| `make pictures` | the cell pictures in `doc/` from the GDS, with KLayout |
| `make crossings` | the crossings records `doc/crossings_schematic.md` and `doc/crossings_extracted.md` |

The project needs these tools:
- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Magic and Netgen with the kit's set-up, and KLayout's Python module in `$PYTHON_EXE` (the own rule script and the pictures).
- tclsh 8.6 with tcltest, and GNU make. `.ci/run` installs the Debian packages tcl and make when they are missing and fails when another tool is missing.

## Drawn core

| Cell | Size | Contents and matching |
|---|---|---|
| siemix_balun | 132.5 x 70.7 um | CB as four 29 um plates, the folded bias rsil, CEX, M1 under the cascode, the outn dummy beside the cascode and mirrored with it, one substrate tie ring around the three transistors |
| siemix_bank | 101 x 86 um | symmetric about its horizontal centre line, outp above and outn below, split switches, pull resistors in a flat band, four driver pairs |
| siemix_mixer | 108 x 83 um | mirrored about its vertical centre line, common-centroid quad (ABBA over BAAB), interdigitated RF pair with end dummies, tail under the pair, mirrored bleed sources, loads, IF plates and coupling caps |

Magic extracts every MOS finger and every folded rsil piece as a device of its own, which made the extracted chain transient more than ten times slower than the schematic. `tcl/reduce.tcl` merges fingers with equal nets into multi-finger devices and folds the long bias and pull resistor chains (20 pieces) into one resistor each, as `signoff` compares them with the schematic. Those folded resistors read 3.5% low, because one pair of end contacts stands for twenty, and they carry no DC current. The mixer loads and the balun's bias resistor stay piece by piece. Pictures of the cells are `doc/siemix_balun.png`, `doc/siemix_bank.png` and `doc/siemix_mixer.png`.

The own rule script `layout/rules.py` measures LU.b and the wide-metal spacing rules of the specification on the three cells (bench `layout_rules`), with its tests on generated layouts in `tests/rules.test`.

## Benches

Each bench runs at all four corners unless its configuration says otherwise. The run time is the one ngspice reports (`rusage totalcputime`, which this build prints as the elapsed time of a single-threaded run), from the logs of the sign-off run named above, which shared the 8 cores with the crossings run, so the times read high.

| Bench | Configuration | Analysis | tt | Slowest corner |
|---|---|---|---|---|
| conv_hg | siemix | trim search of 16 AC sweeps, then 3 IF periods of transient | 460 s | 517 s (ss_cold) |
| conv_lp | siemix | same, low power | 469 s | 508 s (ss_hot) |
| wake_hg | siemix | 0.73 us steady transient, then 1.35 us from power-down | 1084 s | 1092 s (ss_cold) |
| wake_lp | siemix | same, low power | 1071 s | 1071 s (ff_cold) |
| s11, nf, phase, mixer_op | siemix | AC, .noise and operating points | under 3 s | 3.3 s (phase_lp, ss_cold) |
| mixer_lo | siemix_mixer | one IF period of LO drive in each mode | 242 s | 254 s (ff_hot_wcs) |
| ring | siemix_balun | AC to 200 GHz, 21.6 ns ring-down at 2 ps steps | 74 s | 75 s (ss_hot) |
| bank | siemix_bank | 16 AC sweeps | 58 s | 59 s (ff_cold) |

The main configuration took 27 minutes of wall time, the three block configurations 7 minutes, and the two faults 7 s.

## Crossings

`make crossings` runs s11, nf, phase, mixer_op and both conv benches at ss_cold and the four crossings of `bench/crossings.toml`: ff at 1.08 V and 85 C with wcs passives (ff_hot_wcs), ss at 1.08 V and 85 C with bcs passives (ss_hot_bcs), ff at 1.32 V and -40 C with wcs passives (ff_cold_wcs) and ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs). It also sweeps the LO common mode on the schematic at every corner and crossing. The records are `doc/crossings_schematic.md` and `doc/crossings_extracted.md`.

On the extracted core every row held at the crossings (`doc/crossings_extracted.md`, commit 93c8595): high-gain gain 27.6 to 29.7 dB, low-power gain 19.5 to 21.7 dB, S11 at most -14.0 dB, phase 181.8 to 184.7 degrees, noise figure at most 4.0 dB (ff_hot_wcs), mixer margin at balance at least 33 mV and switch Vds at least 0.29 V (both at ff_hot_wcs), and tuned codes from 2 to 10. conv_hg at ff_hot_wcs gave 28.9 dB, against 26.9 dB in the first cut before the mixer was mended (R10). On the schematic the low-power trim picked code 15 at ss_hot_bcs; extraction moved every code down by about 3, which centred the spread, so the fixed bank plates stay at 15.59 um.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. The real-number model and its bench with `model_agreement`, `make tune` and its records, the datasheet with its plots, the Friis cascade noise estimate and the mixer-load fault (which needs the model's low-power gain row) are not built yet. The mixer's own low-power gain row is missed at ff_cold on the extracted core (1.93 dB against 3 dB, `doc/failure_mixer_lp_gain.md`); the chain's low-power gain row holds with 7.5 dB to spare. Design notes on the failures met so far are in `doc/`, and the review table is `doc/design_review.rst`.

Siemix has no clocked or synthesised logic: mode, code and enable are decoded by static CMOS gates inside the blocks, so no OpenROAD flow and no logic fault apply.
