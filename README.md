# Siemix

Siemix is the in-phase receive path of a duty-cycled GNSS L1 front end in IHP SG13G2. It takes 1575.42 MHz from a 50 ohm source and delivers a differential IF at 4.092 MHz. An inductively degenerated cascode stage drives one end of a centre-tapped tank whose tap sits at vdd, so the two tank ends swing 180 degrees apart and feed a double-balanced Gilbert mixer directly. A 4-bit cmim bank across the tank ends tunes the band. Cascode current mirrors from a 4 uA reference set a high-gain or a low-power mode, and a power-down block gates the mirrors and clamps every bias node.

The circuit is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim. The coils LG, LS and the tapped tank are the locked lumped models with a Q of 8 and a tap coupling of 0.8. This is the first cut on transistors. Every figure below is from the schematic with lumped coils and estimated wire loads. The core is not drawn yet.

```
              CB      LG                 outp ──┬────────────┬──────── Gilbert ── ifp
 rfin ──┤├──┬──[coil]──┬── M1 + cascode M2 ─────┤ tapped     │ bank    mixer  ── ifn
            │          │ CEX        │           │ tank       │ 4 bit    │  │
          rsil        src ──[LS]── vss          ├─ tap = vdd │          lop lon
            │                                   │            │
           vb1                           outn ──┴── dummy ───┴────────
 iref ── bias block ── vb1 vcas vrf vtail       en, mode ── power-down block
 code3..code0 ── bank inverters
```

## Results

From `signoff run signoff/siemix.toml` on commit b0f3df6, schematic with lumped coils, at the four locked corners (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -40 C, ff_cold 1.32 V -40 C). The sign-off verdict of that run is SIGNOFF OPEN, because the model bench does not exist yet.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| High-gain conversion gain, tuned code | at least 18 dB | 30.2 dB | 29.1 dB (ff_cold) | conv_hg |
| Low-power conversion gain, tuned code | at least 12 dB | 22.6 dB | 21.7 dB (ff_cold) | conv_lp |
| High-gain S11, 1545 to 1605 MHz | at most -10 dB | -21.7 dB | -15.4 dB (ff_cold) | s11_hg |
| Balun phase difference, high gain | 180 +/- 8 deg | 181.9 deg | 183.3 deg (ss_cold) | phase_hg |
| Balun phase difference, low power | 180 +/- 8 deg | 181.9 deg | 183.3 deg (ss_cold) | phase_lp |
| Balun phase, 30 mismatch samples at tt | 180 +/- 8 deg | 181.92 to 181.97 deg (hg), 181.89 to 181.96 deg (lp) | | phase_hg, phase_lp |
| Balun noise figure, high gain | at most 5.5 dB | 3.2 dB | 4.1 dB (ss_hot) | nf_hg |
| Wake-up, en to gain within 1 dB | at most 2 us | 0.37 us | 0.37 us (hg and lp) | wake_hg, wake_lp |
| High-gain supply current | at most 4.5 mA at tt | 3.45 mA | | conv_hg |
| Low-power supply current | | 1.57 mA | | conv_lp |
| Amplitude imbalance (stretch) | below 1.5 dB | 0.30 dB | 0.49 dB (ff_cold, lp) | phase_hg, phase_lp |
| Low-power S11 (stretch) | below -10 dB | -15.5 dB | -11.6 dB (ss_hot) | s11_lp |
| Mixer Vds minus Vdsat, smallest device | at least 20 mV (own row) | 33 mV (hg) | 30 mV (ss_hot, hg) | mixer_op |
| IF common mode | at least 0.70 V (own row) | 0.93 V (hg) | 0.73 V (ss_hot, hg) | mixer_op |
| Switch Vds at balance | at least 0.25 V (own row) | 0.46 V (hg) | 0.29 V (ss_hot, hg) | mixer_op |

The bank trim picked code 9 at tt in both modes, 5 at ss_hot, 4 (hg) and 5 (lp) at ss_cold and 14 at ff_cold, with the balun centre within 8.1 MHz of 1575.42 MHz at every corner. The high-gain supply current was 3.18 to 3.53 mA over the corners. The model against transistors (`model_agreement`) is not measured yet. The noise cascade of the whole chain, a Friis estimate from .noise, is not computed yet.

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

The LO is a 1571.328 MHz sine of 300 mV peak on each side from 50 ohm per side, at a common mode of 0.95 V. The mixer devices stay saturated for LO common modes from about 0.90 to 0.98 V at the slow corners (block runs of the mixer).

## Measurement

Gain is the DFT at 4.092 MHz of v(ifp) - v(ifn) over half the DFT at 1575.42 MHz of the source's open-circuit voltage, both over the last two of three IF periods (one IF period is exactly 385 RF and 384 LO periods). The source is 2 mV open circuit, so a matched pin sees 1 mV. We refer the gain to the available source voltage and not to the pin, because a poor input match must cost gain as it does in the system (review finding R9). The conv benches also print `gain_pin_db`, referred to the pin voltage.

The noise figure is taken with the source resistor noiseless, so that .noise returns only the noise the circuit adds, and the source noise is set at 290 K. Wake-up follows the sliding-window method of the review table. Measurement procedures are in `tcl/measure.tcl` with tcltest cases under `tests/`.

## Use

Two commands set up and run everything on a machine with the tools below:

    make sim BENCH=conv CORNER=tt MODE=hg CODE=6
    make test

`make sim` runs one bench at one corner on the schematic through `signoff sim`. BENCH is one of conv, s11, nf, phase, wake, mixer_op; CORNER one of tt, ss_hot, ss_cold, ff_cold; MODE hg or lp; CODE 0 to 15 forces the bank code, and without it the conv bench runs its trim search. An unknown name or a code out of range stops with a message and runs nothing. `make test` runs the tcltests (`tclsh tests/all.tcl`, which ends with a line `N passed, N failed`) and then `signoff run signoff/siemix.toml`.

The project needs these tools:
- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- tclsh 8.6 with tcltest, and GNU make. `.ci/run` installs the Debian packages tcl and make when they are missing.

## Benches

Each bench runs at all four corners. The run time is the one ngspice reports (`rusage totalcputime`, which this build prints as the elapsed time of the run). Every run is single-threaded and signoff runs one per core, so it stands for the CPU time. Figures are from the sign-off logs of the run named above.

| Bench | Kind | Analysis | tt | ss_cold |
|---|---|---|---|---|
| conv_hg | Tcl command | AC trim over 16 codes, then 3 IF periods of transient | 96 s | 93 s |
| conv_lp | Tcl command | same, low power | 80 s | 80 s |
| s11_hg, s11_lp | deck with Tcl post | AC 1545 to 1605 MHz, code 9 | 0.4 s | 0.5 s |
| nf_hg | deck with Tcl post | .noise at 1575.42 MHz, code 9, five largest sources | 0.4 s | 0.5 s |
| phase_hg, phase_lp | deck with Tcl post | AC at 1575.42 MHz, code 9, and 30 mismatch samples at tt | 0.4 s (15 s for the 30 samples) | 0.5 s |
| wake_hg | deck with Tcl post | steady transient, then power-down with en rising at 50 ns, to 2.65 us | 392 s | 411 s |
| wake_lp | deck with Tcl post | same, low power | 370 s | 376 s |
| mixer_op | deck | operating point in both modes | 0.8 s | 1.2 s |

The whole run took 8.4 minutes on 8 cores and 63 CPU minutes. Transients step at most 15.9 ps with gear integration and reltol of 1e-4.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. The real-number model and its bench, the drawn core with its extraction, the own LU.b and spacing script, the three planted faults, the crossings, `make tune` and the datasheet are not built yet. The trim searches of that run put the bank range at 239 MHz at tt, 234 to 236 MHz at the slow corners and 241 MHz at ff_cold, with a largest step of 21 MHz at ff_cold. The 240 MHz and 20 MHz bank targets of the Siemix architecture (section Budgets) are therefore missed by a few MHz, although every corner still tunes within 8.1 MHz of the carrier. With equal capacitance steps the frequency steps grow with the cube of the frequency, so the two targets pull against each other at the fast corner. Design notes on the failures met so far are in `doc/`, and the review table is `doc/design_review.rst`.
