# Siemix

Siemix is the in-phase receive path of a duty-cycled GNSS L1 front end in IHP SG13G2. It takes 1575.42 MHz from a 50 ohm source and delivers a differential IF at 4.092 MHz. An inductively degenerated cascode stage drives one end of a centre-tapped tank whose tap sits at vdd, so the two tank ends swing 180 degrees apart and feed a double-balanced Gilbert mixer directly. A 4-bit cmim bank across the tank ends tunes the band. Cascode current mirrors from a 4 uA reference set a high-gain or a low-power mode, and a power-down block gates the mirrors, clamps every bias node and switches off the mixer's supply rail.

The circuit is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim. The coils LG, LS and the tapped tank are the locked lumped models with a Q of 8 and a tap coupling of 0.8, outside the drawn core. The five blocks are drawn with the kit's Magic device generators, one layout script a cell under `layout/`, and the top cell `siemix_core` places and routes them into one macro. Every cell passes the kit's DRC and LVS through `signoff`, and every row of the main configuration is judged on the extraction of the top cell.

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

The figures below are from `signoff run` on each configuration in `signoff/`, run by `.ci/run` in a clean clone of commit f2e899b, whose circuit and layout are those of the final commit (the run of abf54c9 printed the same figures). Every row of the main configuration was simulated on the extraction of the top cell `siemix_core`, reduced as described under Drawn core, with the locked lumped coils, and signoff's table marks none of them as met on the schematic. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and the LO common mode is 0.93 V. Every bench that needs a bank code ran at the tuned code of its own corner, mode and sample. Every row of the main configuration was met, all three faults were caught, and the main, balun, bank, mixer, bias and power-down configurations gave SIGNOFF PASS. The top cell's own configuration misses the bank range at ss_cold (see Open items). `doc/datasheet.md` still holds the run of commit 0eb2476 and was not regenerated.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| High-gain conversion gain, tuned code | at least 18 dB | 29.0 dB | 27.5 dB (ff_cold) | conv_hg |
| Low-power conversion gain, tuned code | at least 12 dB | 22.4 dB | 21.3 dB (ff_cold) | conv_lp |
| High-gain S11, 1545 to 1605 MHz | at most -10 dB | -19.5 dB | -13.4 dB (ff_cold) | s11_hg |
| Balun phase difference, high gain | 180 +/- 8 deg | 182.2 deg | 182.2 deg (ff_cold) | phase_hg |
| Balun phase difference, low power | 180 +/- 8 deg | 182.0 deg | 182.0 deg (tt) | phase_lp |
| Balun phase, 30 mismatch samples at tt | 180 +/- 8 deg | 181.87 to 182.22 deg (hg), 182.03 to 182.07 deg (lp) | | phase_hg, phase_lp |
| Balun noise figure, high gain | at most 5.5 dB | 3.1 dB | 4.0 dB (ss_hot) | nf_hg |
| Wake-up, en to gain within 1 dB | at most 2 us | 0.31 us (hg), 0.43 us (lp) | 0.55 us (lp, ss_hot and ss_cold) | wake_hg, wake_lp |
| High-gain supply current | at most 4.5 mA at tt | 3.59 mA | | conv_hg |
| Model against transistors, conversion gain, both modes | at most 1 dB | 0.38 dB | 0.58 dB (ff_cold) | model |
| Amplitude imbalance (stretch) | below 1.5 dB | 0.30 dB | 0.32 dB (ss_cold, lp) | phase_hg, phase_lp |
| Low-power S11 (stretch) | below -10 dB | -17.7 dB | -12.6 dB (ss_hot) | s11_lp |

Against the run of commit b186fa2, on the three drawn blocks with schematic bias and power-down, the rows moved by at most 0.1 dB, 0.2 dB of S11, 0.1 degree and 0.03 dB of model error, and the tuned codes, the wake-up and the mode-change times did not move.

The project's own rows, from the same runs:

| Figure | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| Mixer Vds minus Vdsat at balance, smallest device | at least 20 mV | 73.1 mV (lp) | 74.5 mV (ss_cold, hg); 60.8 mV (ff_hot_wcs, lp) | mixer_op |
| IF common mode | at least 0.70 V | 1.05 V | 0.876 V (ss_hot, hg); 0.871 V (ff_hot_wcs, hg) | mixer_op |
| Switch Vds at balance | at least 0.25 V | 0.557 V (hg) | 0.411 V (ss_hot, hg); 0.309 V (ff_hot_wcs, hg) | mixer_op |
| The same three under 30 mismatch samples at ss_hot and ff_hot_wcs | as above | | 45.1 mV, 0.838 V, 0.280 V (all ff_hot_wcs) | mixer_op |
| RF pair and tail margin under LO drive | at least 20 mV | | 69.7 mV (ff_hot_wcs, hg, mixer_lo); 51.1 mV (ff_hot_wcs, lp, 30 samples, mixer_op) | mixer_lo, mixer_op |
| LO common mode 50 mV off the stated value | as above | | 79.9 mV under drive at 0.88 V (ss_hot, lp); 0.264 V switch Vds at 0.98 V (ff_hot_wcs, hg) | mixer_op |
| Tuned bank code | 1 to 14 | 6 | 2 (ss_hot, ss_cold) and 10 (ff_cold) | conv_hg, conv_lp |
| Tuned code less the committed tune record's | 0 | 0 | 0 at every corner, both modes | conv_hg, conv_lp |
| Supply current with en low | at most 1 uA | 0.014 uA | 0.021 uA (ff_cold) | wake_hg, wake_lp |
| Supply current with en low at ff_hot_high (ff, 1.32 V, 85 C) | at most 1 uA | | 0.722 uA (hg), 0.721 uA (lp) | pd_leak |
| 1 dB wake-up of the model bench's transient, high gain | at most 2 us | 0.37 us | 0.37 us (tt, ss_hot, ss_cold) | model |
| Mode change, high gain to low power, to within 1 dB | at most 2 us | 0.24 us | 0.31 us (ss_hot) | model |
| Mode change, low power to high gain, to within 1 dB | at most 2 us | 0.24 us | 0.24 us (every corner) | model |
| Own LU.b and wide-metal spacing counts | 0 | 0 on every rule | | layout_rules |
| Model conversion gain, low power, tuned code | at least 12 dB, at tt | 22.0 dB | | model |
| Mixer conversion gain under LO drive, high gain | at least 5 dB | | 6.75 dB (ff_cold) | mixer_lo |
| Mixer conversion gain under LO drive, low power | at least 3 dB | | 3.33 dB (ff_cold) | mixer_lo |
| Balun ring kept over 3 ns after a charge kick, both modes | at most 0.5 | 0.29 (hg), 0.19 (lp) | 0.41 (ss_hot, hg); 0.25 (ss_hot, lp) | ring |
| Smallest real part of the input impedance, 0.1 to 200 GHz | above 0 ohm | | 0.29 ohm (ss_hot) | ring |
| Bank range, code 0 to 15, high gain, schematic balun and mixer | at least 240 MHz | 245 MHz | 244 MHz (ss_hot) | bank |
| Bank range, code 0 to 15, both modes, whole extracted core | at least 240 MHz | 241.8 MHz | 239.28 MHz (ss_cold, lp), missed; 240.38 MHz (ss_hot, lp) | bank |
| Largest bank step, high gain, whole extracted core | at most 20 MHz | 19.77 MHz | 19.85 MHz (ff_cold) | bank |
| Bias supply current against the design sum of its branches, hg / lp | 0.9 to 1.1 | 0.994 / 1.001 | 0.940 / 0.963 (ss_hot) | bias |
| Lowest and highest mirror device current against design, outputs held | at least 0.8, at most 1.25 | 0.995, 1.074 | 0.963 (ss_hot), 1.119 (ff_cold) | bias |
| vb1, vcas, vrf and vtail 0.1 us after en falls | at most 20 mV from vss | 1.9 mV (vb1) | 2.8 mV (vb1, ss_hot) | pwrdn |
| Header drop at 0.88 mA with en high | at most 20 mV | 12.7 mV | 17.6 mV (ss_hot) | pwrdn |

The main configuration's mixer rows run at the four locked corners, the mixer's configuration adds ss_cold for the window rows, the ff_hot_wcs crossing, and ff_hot_high for the power-down current alone, and the balun, bank, bias and power-down rows run at tt, ss_hot and ff_cold, and the top cell's bank range at the four locked corners. The smallest real part of the input impedance falls toward zero at the top of the sweep because the pad-side capacitance shunts the input; it stays positive. The three faults were caught: the swapped tank pins read 358.6 to 359.1 degrees on phase_hg, the missing balun tie left 6 N+ areas beyond LU.b (three in the balun cell and the same three again in the top cell that holds it), and the mixer loads with a dropped zero gave a model low-power gain of 6.3 dB at tt against 12 dB.

The model bench printed these figures of its own on the extracted core:

| Corner | Code hg, lp | Transistors hg, lp | Model hg, lp | Mixer gain hg, lp | Wake-up | Mode change to lp, to hg |
|---|---|---|---|---|---|---|
| tt | 6, 6 | 29.01, 22.39 dB | 28.65, 22.01 dB | 7.91, 4.37 dB | 0.37 us | 0.24, 0.24 us |
| ss_hot | 2, 2 | 29.81, 22.85 dB | 29.48, 22.50 dB | 9.39, 5.74 dB | 0.37 us | 0.31, 0.24 us |
| ss_cold | 2, 2 | 29.18, 22.47 dB | 28.81, 22.09 dB | 8.42, 4.83 dB | 0.37 us | 0.24, 0.24 us |
| ff_cold | 10, 10 | 27.50, 21.34 dB | 28.08, 21.92 dB | 6.87, 3.51 dB | 0.31 us | 0.24, 0.24 us |

The wake-up and mode-change times are the transistors' and the model's alike, since the model takes its delays from the same run. They resolve one IF window (0.244 us) and quarter-period steps of 0.061 us, so a mode change that settles within the first window reads 0.244 us. In a transient of the same kind with the bias lines saved, run on the extracted core of commit 64cec6a at tt and ss_cold with the mode edge 0.9 us after en, vb1 came within 6 mV of its new value 50 ns after each edge. The model's wake-up (0.37 us at tt) and the wake_hg bench's (0.31 us) differ by one step because en rises at 50 ns in the one and at 100 ns in the other, which moves the windows against the bias transient.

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
| lgin, gate | coil | the ends of LG: lgin after the DC block CB, gate at M1 |
| src | coil | M1's source, LS goes from here to vss |
| outp, outn | coil | the tank ends, with the tank's centre tap on vdd |

The LO is a 1571.328 MHz sine of 300 mV peak on each side from 50 ohm per side, at a common mode of 0.93 V. In power-down the mixer rail (vmix) is cut by a PMOS header, so the next stage's IF loads draw nothing through the mixer loads and ifp and ifn fall to vss. The bench's 4 uA reference is not drawn from vdd and is dumped to vss in power-down; the system should switch it off as well.

The stated LO common mode is the centre of the window common to every corner and crossing. Inside the window every mixer device keeps 20 mV beyond Vdsat at balance, the RF pair and tail keep 20 mV under LO drive, and the switches keep 0.25 V at balance, in both modes. `make window` sweeps `mixer_op` on the extracted top cell from 0.65 to 1.35 V in 25 mV steps and writes `doc/lo_window.md`, here on commit 89731f6, whose circuit, benches and layout are those of the final commit. The lower edge is set by the RF pair at balance in high gain at the slow corners (0.864 V at ss_cold), and the upper edge by the high-gain switch Vds at ff_hot_wcs (0.995 V). The window of a single corner is 249 mV (ss_hot) to more than 600 mV wide, but the windows are offset from each other, so the common window is 131 mV wide and centred on 0.929 V, and the stated value is 0.93 V, as on the three drawn blocks before the top cell. Own rows in the mixer's configuration hold the edges 50 mV either side of the stated value (see Mixer bias).

## Measurement

Gain is the DFT at 4.092 MHz of v(ifp) - v(ifn) over half the DFT at 1575.42 MHz of the source's open-circuit voltage, both over one IF period after 50 ns of settling (one IF period is exactly 385 RF and 384 LO periods, so it is coherent at RF, LO, IF and the sum product). The source is 2 mV open circuit, so a matched pin sees 1 mV. The gain is referred to the available source voltage and not to the pin, so that a poor input match costs gain as it does in the system (review finding R9). The conv benches also print `gain_pin_db`, referred to the pin voltage.

Every bench that needs a bank code picks it as a trimmed part would, at its own corner, mode and mismatch sample: the balun's AC response at the 16 codes, and the code whose centre lies nearest 1575.42 MHz (`sim::tuned_code`, a few seconds of AC). conv, s11, nf, phase and wake read no record. conv also prints `code_record_diff`, its code less the code of the committed tune record of its corner and mode, and own rows hold it at zero, so a record left from an earlier circuit fails CI.

The noise figure is taken with the source resistor noiseless, so that .noise returns only the noise the circuit adds, and the source noise is set at 290 K. Wake-up follows the sliding-window method of the review table, with the final gain from a steady transient of 50 ns and one IF period, and a run from power-down that ends 0.85 us after en, and the wake benches also print the supply current with en low, averaged over 96 LO periods before en rises. `pd_leak` takes the same average from two 0.1 us transients with en low and the LO running, one for each level of the mode pin, at ff_hot_high (ff, 1.32 V, 85 C), the worst leakage case, in the mixer's configuration. The balun's ring-down (`ring`) kicks the tank ends and the cascode gate at codes 0 and 15 in both modes. The mixer's headroom under LO drive (`mixer_lo`) takes Vds from the node voltages over one IF period and Vdsat from the operating point just before it, because the kit's OSDI device quantities keep their operating-point values in a transient. `mixer_op` prints Vds minus Vdsat of every mixer device at balance, then runs 16 LO periods of LO drive with no RF after 25 ns of settling and prints the smallest margin of the RF pair and tail over them, in both modes. It leaves out the mode switches, which work in the linear region, and in high gain the low-power reference diode that they cut off, and prints what it left out. Measurement procedures are in `tcl/measure.tcl` with tcltest cases under `tests/`.

## Model

`model/siemix.sv` is the real-number model that a chip team simulates Siemix with. For each mode m and code c it holds the peak balun gain G(m,c), the centre frequency fc(m,c), the loaded Q(m), the mixer gain Gm(m), a wake-up delay and a mode-change delay for each mode, and the conversion gain at an RF frequency f is

    Gconv(f) = G(m,c) - 10 log10(1 + (2 Q (f - fc) / fc)^2) + Gm(m)

| Port | Type | Function |
|---|---|---|
| en, mode, code[3:0] | logic in | as the pins of the same names |
| rf_amplitude | real in | half the open-circuit amplitude of the 50 ohm source, in V |
| rf_frequency | real in | Hz |
| if_amplitude | real out | differential IF amplitude in V, rf_amplitude times 10^(Gconv/20) |
| if_frequency | real out | the difference of the RF and the LO (1571.328 MHz), in Hz |
| if_valid | logic out | 1 while the IF is live and within 1 dB of its settled gain |

The IF stays at zero while en is low and until the wake-up delay has passed after en rises, and every change of en restarts that wait. A code change while awake takes effect at once. A mode change while awake sets the new gain at once, but if_valid stays low for the mode-change delay of the mode entered, and a second mode edge in that time restarts the wait. While the path is powered down or waking, the wake-up delay covers a mode change. An X or Z on en, mode or code gives zero IF amplitude and an X on if_valid. The parameters come from a text file named by the parameter `PARAMS_FILE` or by `+params=FILE`; a missing file, an unknown key, a garbled value, or a missing or repeated entry stops the simulation with `$fatal`.

The `model` bench (`bench/model.tcl`) writes that file at each corner from block runs on the extracted core:
- G, fc and Q from 16 AC sweeps of the balun per mode (Q is the mean over the codes of the half-power bandwidth);
- the wake-up and mode-change delays from one transient of the whole chain with RF and LO running: it starts from power-down in high gain at the high-gain tuned code, en rises at 50 ns, the mode pin drops to low power 0.8 us after en with the code moving to the low-power tuned code, and both step back 0.6 us later, for 2.05 us in all. Each delay runs from its edge (en or mode crossing half supply) to the end of the first one-IF-period window after which every window up to the next edge stays within 1 dB of that mode's settled gain, taken from the reference transient below, and the last four windows must lie within 0.2 dB of it, as in the wake benches. The windows slide in quarter IF periods from the edge, so a delay reads at least one IF period (0.244 us);
- Gm per mode from a chain transient at code 0 or 15, whichever lies further from the tuned code, less the balun's AC gain there at 1575.42 MHz;
- and, as the reference, a chain transient at the tuned code per mode, so the model is judged at a code that it was not fitted on.

The chain transients use the gain definition of the conv benches, one IF period after 50 ns of settling. The mode transient runs beside the four chain transients, which run one after another, so the bench keeps two ngspice threads. The bench then runs the model in Icarus (`bench/model_drive.sv`) at the tuned codes and prints `gain_error_db`, the larger of the two modes' differences, with the transistors' `wake_us`, `mode_lp_us` and `mode_hg_us` and the model's own gains, centre frequencies and delays. `model_agreement` holds the error to 1 dB. Own rows hold the three transistor times to 2 us at every corner, and `model_gain_lp` holds the model's low-power gain at tt to the specification's 12 dB; it is the row of the mixer-load fault.

`tests/model/siemix_tb.sv` is the self-checking testbench, run by `make test` and `make model` (38 cases, among them a reset test that fails on any unknown output from time zero and mode changes in both directions, restarted and while powered down). `tcl/model.tcl` writes and reads the parameter file and drives Icarus, with tcltest cases in `tests/model.test`.

## Use

Two commands set up and run everything on a machine with the tools below:

    make sim BENCH=conv CORNER=tt MODE=hg CODE=6
    make test

`make sim` runs one bench on the schematic through `signoff sim`, and `make post` runs it on the extracted core. BENCH is one of conv, s11, nf, phase, wake, mixer_op, mixer_lo, ring, bank, pd_leak; CORNER is tt, ss or ff (every locked corner of that process), a corner's or crossing's full name, or ff_hot_high; MODE is hg or lp; CODE 0 to 15 forces the bank code of conv, s11, nf, phase and wake, which without it run their trim search. An unknown name or a code out of range stops with a message and runs nothing. `make test` builds the core and its extraction, runs the model testbench, `signoff run` on the main configuration, and then the tcltests (`tclsh tests/all.tcl`) beside `signoff run` on the block configurations. The testbench and the tcltests each end with a line `N passed, N failed`, and `.ci/run` adds them up in its closing line.

| Target | Does |
|---|---|
| `make layout` | draws the five blocks and the top cell with Magic into `build/gds` |
| `make drc`, `make lvs` | the kit's DRC and LVS of each drawn cell and the top cell through its `signoff/siemix_*.toml` |
| `make pex` | Magic's extraction through `signoff extract`, reduced by `tcl/reduce.tcl` into `build/pex` |
| `make post` | one bench on the extracted core |
| `make tune CORNER=ss MODE=lp` | the trim search on the extracted core, written to its rows of `doc/tune.md`; without CORNER every corner and crossing, without MODE both modes |
| `make model` | the model bench at tt on the extracted core, then the model testbench |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `make test`, the records and three short runs of its own, or nothing while a run or record is stale (see Open items); installs gnuplot-nox when gnuplot is missing |
| `make pictures` | the cell pictures in `doc/` from the GDS, with KLayout |
| `make crossings` | the crossings records `doc/crossings_schematic.md` and `doc/crossings_extracted.md` |

The project needs these tools:
- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Magic and Netgen with the kit's set-up, and KLayout's Python module in `$PYTHON_EXE` (the own rule script and the pictures).
- Icarus Verilog (`iverilog`, `vvp`) for the model.
- tclsh 8.6 with tcltest and tcllib's json, and GNU make. `.ci/run` installs the Debian packages tcl, tcllib and make when they are missing and fails when another tool is missing. gnuplot is needed by `make datasheet` alone.

## Drawn core

`layout/build.tcl` runs the cell scripts under `layout/` in Magic (`make layout`): the five blocks, then the top cell, with the procedures they share in `layout/cells.tcl`. Sizes are the GDS bounding boxes of commit 9633ce4, and the areas the same as `signoff` prints.

| Cell | Size | Contents and matching |
|---|---|---|
| siemix_balun | 132.6 x 70.7 um (9373 um2) | CB as four 29 um plates, the folded bias rsil, CEX, M1 under the cascode, the outn dummy beside the cascode and mirrored with it, one substrate tie ring around the three transistors |
| siemix_bank | 102.4 x 85.8 um (8785 um2) | symmetric about its centre line, outp on one side and outn on the other, split switches, pull resistors in a flat band, four driver pairs |
| siemix_mixer | 108 x 83 um (8964 um2) | mirrored about its vertical centre line, common-centroid quad (ABBA over BAAB), interdigitated RF pair with end dummies, tail under the pair with the bleed's reference stack (a 1/16 tail copy in two rows under its RF copy) on the axis below it, the bleed sources mirrored either side of their reference diodes in one n-well, the low-power switch beside them, loads, IF plates and coupling caps |
| siemix_bias | 54.6 x 60.6 um (3309 um2) | the PMOS mirror as two rows of interdigitated two-finger units with a dummy at each end, the NMOS reference and its copies interdigitated with end dummies, the tail replica in the mixer's finger sizes and orientation, the M1 replica's rsil across the cell from the mode switches and power-down devices |
| siemix_pwrdn | 30.6 x 22.2 um (679 um2) | the logic on the left, each clamp above the pin of the node it clamps, the 40-finger header above the vdd rail with a 3 um vmix strap |
| siemix_core | 190.5 x 283 um (53912 um2) | the five blocks placed and routed, the coil nodes as pins |

The top cell stacks the balun, the bank (turned a quarter) and the mixer on one centre line, the mirror line of the cascode and its dummy, so the tank ends run as mirror images: TopMetal1 2 um wide from the balun's drains out to the bank's rails and on to the mixer's input plates, where the pair lands on Metal5 under the RF gate plates. On the extracted top cell of commit 9633ce4 outp carries 101.5 fF of wiring capacitance and outn 99.1 fF, against 90.6 fF on each in the three drawn blocks alone. Bias and power-down sit in a column beside the bank and the mixer. Metal3 tracks in the channels above and below the bank carry the code, bias and mode lines, with Metal2 drops to the pins, and vcas runs up beside the bank on TopMetal1. Two 4 um supply trunks down the left edge (vdd on Metal4, vss on Metal3) carry every current of the core but the balun's, which flows through the coils: 1.14 mA at tt and 1.19 mA at ff_cold in high gain (operating points of the conv_hg decks of the clean-clone run of commit abf54c9, rerun with an operating point), a seventh of the kit's 2 mA/um for those metals at 105 C. The code, reference, enable and mode pins and the RF input are on the left edge, the LO and IF pins on the top edge, and the coil nodes are pins on the metal where the coils land.

Magic extracts every MOS finger and every folded rsil piece as a device of its own, which made the extracted chain transient more than ten times slower than the schematic. `tcl/reduce.tcl` merges fingers with equal nets into multi-finger devices and folds the long bias and pull resistor chains (20 pieces) into one resistor each, as `signoff` compares them with the schematic. Those folded resistors read 3.5% low, because one pair of end contacts stands for twenty, and they carry no DC current. The mixer loads and the balun's bias resistor stay piece by piece. Pictures of the cells and of the top cell are `doc/siemix_*.png` (`make pictures`).

The own rule script `layout/rules.py` measures LU.b and the wide-metal spacing rules of the specification on the five blocks and the top cell (bench `layout_rules`), with its tests on generated layouts in `tests/rules.test`.

The mixer's bleed depends on the mode (review finding R17): in high gain the PMOS sources carry three quarters of each RF pair current, and in low power a second reference diode, switched in by hg, cuts that to half. The mixer therefore has an hg port beside the ports of the architecture's block table. The design notes on failures, section "Low-power mixer gain after extraction", hold the attempts and their figures.

## Mixer bias

The mixer's load current is the tail current less the PMOS bleed, and the bleed is three quarters of the RF pair current in high gain and half of it in low power. A bleed error therefore reaches the load drop three times over in high gain, so the tail and the bleed are set from copies of one tail stack. The bias block's tail replica, which sets vtail, and the bleed's reference stack in the mixer are both 1/16 copies of the tail stack (eight 2 um tail fingers under four 2.5 um RF fingers), and the bleed mirrors its reference from 12.8 um of PMOS diode. Each copy holds about 2% of current sigma by Pelgrom's rule with the kit's 3.9 mV um (NMOS) and 2.2 mV um (PMOS) threshold mismatch. The bleed's PMOS are short (0.3 um) and wide, which keeps their Vsg low, so the reference stack's RF copy stays 100 mV beyond Vdsat at ss_hot.

vrf comes from four 0.25/0.13 um diodes in parallel in the bias block, which halves the threshold sigma of the single diode to 11 mV. In high gain they carry 62.5 uA, which puts vrf about 26 mV higher than before and leaves the tail 64 mV beyond Vdsat at ff_hot_wcs, more than 20 mV plus three sigma. Low power keeps 40 uA, because its tail Vdsat is lower, and the RF pair gets the room instead.

The mixer's configuration holds these figures with 30 fixed-seed mismatch samples at ss_hot and ff_hot_wcs in both modes, and the window edges 50 mV either side of the stated LO common mode. The figures below are from `signoff run signoff/siemix_mixer.toml` on the extracted mixer in the clean-clone run of commit a3256a2 (SIGNOFF PASS, 25 of 25 rows met). The clean-clone run of commit b186fa2, which adds the two power-down rows at ff_hot_high, printed the same figures (27 of 27 rows met), and so did the run of commit f2e899b.

| Row | Limit | ss_hot, worst of 30 | ff_hot_wcs, worst of 30 |
|---|---|---|---|
| Smallest Vds minus Vdsat at balance, hg / lp | at least 20 mV | 46.3 / 58.9 mV | 46.1 / 45.1 mV |
| Smallest RF pair and tail margin under LO drive, hg / lp | at least 20 mV | 69.5 / 66.7 mV | 52.4 / 51.1 mV |
| Switch Vds at balance, hg / lp | at least 0.25 V | 0.379 / 0.394 V | 0.280 / 0.292 V |
| IF common mode, hg / lp | at least 0.70 V | 0.844 / 0.859 V | 0.838 / 0.852 V |

The IF common mode spread by 17.7 mV (sigma, high gain) over the samples at ss_hot, against 31 mV before the change. At the window edges the RF pair and tail kept 84.1 mV (hg) and 79.9 mV (lp) under drive at 0.88 V (worst of ss_cold and ss_hot), and at 0.98 V at ff_hot_wcs the switches kept 0.264 V (hg) and 0.271 V (lp) with the IF common mode at 0.864 V. The mixer's conversion gain under LO drive at ff_cold fell from 3.86 to 3.33 dB in low power against its own 3 dB row, because the larger low-power bleed and the wider PMOS drains load the quad source, and from 7.16 to 6.75 dB in high gain.

The design notes on failures, section "Mixer headroom under mismatch", hold the samples before the change and the attempts.

## Benches

The main configuration runs alone on the 8 cores, with up to eight benches at once, and then its faults. The block configurations and the tcltests follow side by side, the mixer's with six jobs, the balun's with two and the others with one. In the clean-clone run of commit f2e899b the main configuration took 12.6 minutes and its faults 7.1 minutes, and the whole `.ci/run` took 27.0 minutes of wall time and 143 minutes of user CPU time, against the architecture's 30 minutes on 8 cores (R16, R24). The run of commit abf54c9, with four jobs for every block configuration, took 29.2 minutes.

The table gives the ngspice time of each bench at a corner, the sum of the run times that ngspice reported for the bench's decks in the run of f2e899b, on the extracted top cell for the main configuration and on the extracted block with the other blocks as schematics for the block configurations, at tt and at the slowest locked corner. ngspice runs each deck on one thread, so this is close to its CPU time, but it also counts the time a run waited for a core under CI's load. The model bench runs its mode transient beside its four chain transients, so its wall time is about that of the mode transient and the AC sweeps.

| Bench | Configuration | Work | tt | Slowest corner |
|---|---|---|---|---|
| conv_hg, conv_lp | siemix | trim search of 16 AC sweeps, then one IF period of transient after 50 ns | 57 s | 63 s (ss_cold, hg) |
| s11_hg, s11_lp, nf_hg | siemix | trim search, then an AC sweep or .noise at the tuned code | 7 to 8 s | 13 s (ss_cold, s11_lp) |
| phase_hg, phase_lp | siemix | trim search, then AC at 1575.42 MHz, at 4 corners and 30 samples at tt | 8 to 9 s a run | 10 s (ss_cold, lp) |
| wake_hg, wake_lp | siemix | trim search, a steady transient of 50 ns and one IF period, then 0.85 us after en from power-down | 236 s (hg), 237 s (lp) | 249 s (ss_hot, lp) |
| model | siemix | 32 AC sweeps, four chain transients of one IF period one after another, beside a 2.05 us transient from power-down with two mode edges | 553 s, of it 341 s for the mode transient | 583 s (ss_hot) |
| mixer_op | siemix, siemix_mixer | an operating point and 35 ns of LO drive in each mode | 25 s | tt is the slowest in the main configuration; 60 sample runs in the mixer's |
| bank | siemix, siemix_bank, siemix_core | 16 AC sweeps in one mode | 11 s (siemix), 60 s (siemix_bank beside the others), 7 to 11 s a mode (siemix_core) | 13 s (ss_cold, siemix) |
| faults | siemix | two short benches, two layout builds and the model bench at tt | | 425 s in all (wall) |
| mixer_lo | siemix_mixer | one IF period of LO drive in each mode | 198 s | tt is the slowest; 189 s at ff_hot_wcs |
| pd_leak | siemix_mixer | two 0.1 us transients with en low, one for each level of the mode pin | | 48 s (ff_hot_high, its only corner) |
| ring | siemix_balun | AC to 200 GHz, 21.6 ns ring-down at 2 ps steps, at codes 0 and 15 in both modes | 118 s | 122 s (ss_hot) |
| bias | siemix_bias | two operating points of two held copies of the block, one in each mode | 1.1 s | 1.9 s (ff_cold) |
| pwrdn | siemix_pwrdn | 0.12 us of transient with en falling at 20 ns, and the header at 0.88 mA | 1.9 s | 2.8 s (ff_cold) |

Against the three drawn blocks with schematic bias and power-down (run of b186fa2), the extracted top cell slowed the long transients by 5 to 15% (wake 209 to 236 s, the model's mode transient 312 to 341 s at tt), so no transient was shortened. The machine speed moves these times by a factor of two or more: the same conv bench took 339 to 384 s in the run of commit 0eb2476, whose `.ci/run` took 46 minutes. On a machine half as fast CI would exceed its 30 minutes. An earlier run that started the block configurations beside the main configuration put up to 17 ngspice runs on the 8 cores, and each then ran two to four times slower, so `make test` keeps the main configuration alone.

## Tune record

`make tune` writes the bank tuning record `doc/tune.md`. Its trim table has a row for each corner and crossing in each mode, with the tuned code and its centre, the room to each end, the range, the largest step, the balun's peak gain at the tuned code, the verdicts against the architecture's targets and the commit that the row ran on. Tables of the centre frequency and the loaded Q of every code follow it. A run of part of the corners or modes rewrites its own rows and keeps the others, and it fails if the record is missing or cannot be read. `tune::rows` in `tcl/tune.tcl` reads the trim table, and `tune::recorded_code` the code of one row.

The record holds the trim searches of commit f409f1e, whose circuit and layout are those of the final commit, on the extracted top cell (the 16 records of commit 406a611 gave the same codes and figures). The tuned codes run from 2 (the wcs corners) to 10 (the bcs corners), so every corner and crossing keeps at least two codes of room at each end, and the tuned centre lies within 10 MHz of 1575.42 MHz. The largest step is 19.66 to 19.92 MHz (ff_hot_wcs, low power) against the architecture's 20 MHz. The range is 240.04 to 241.84 MHz at every corner and crossing but ss_cold, where it is 239.51 MHz (high gain) and 239.28 MHz (low power) against the architecture's 240 MHz. The routes of the top cell add about 11 fF to each tank end, and with every step within 0.3 MHz of 20 MHz at its worst corner no plate trim gains range without a step past 20 MHz. The design notes on failures, section "Largest bank step over 20 MHz", hold the attempts, and the shortfall is an open item.

No bench takes its code from the record. conv compares its own trim search with it and prints the difference, which own rows hold at zero at the four locked corners in both modes, so a row whose code no longer matches the circuit fails CI. In the clean-clone runs of commits abf54c9 and f2e899b every difference was zero.

## Crossings

`make crossings` runs s11, nf, phase, mixer_op and both conv benches at ss_cold and the four crossings of `bench/crossings.toml`: ff at 1.08 V and 85 C with wcs passives (ff_hot_wcs), ss at 1.08 V and 85 C with bcs passives (ss_hot_bcs), ff at 1.32 V and -40 C with wcs passives (ff_cold_wcs) and ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs). It then runs `make window` (see Pins). The records are `doc/crossings_schematic.md`, `doc/crossings_extracted.md` and `doc/lo_window.md`. `bench/crossings.toml` also holds ff_hot_high (ff, 1.32 V, 85 C) for `make sim BENCH=pd_leak`, which is no crossing of the specification's ranges, so `make crossings` leaves it out.

On the extracted top cell every row held at the crossings (`doc/crossings_extracted.md`, commit 89731f6, whose circuit, benches and layout are those of the final commit): high-gain gain 27.4 to 29.3 dB, low-power gain 21.0 to 22.8 dB (both lowest at ss_cold_bcs), S11 at most -13.9 dB, phase 181.9 to 182.2 degrees, noise figure at most 4.0 dB (ff_hot_wcs), mixer margin at balance at least 60.7 mV and switch Vds at least 0.309 V (both at ff_hot_wcs), and tuned codes from 2 to 10 with every difference from the tune record zero. On the schematic (`doc/crossings_schematic.md`, commit 3043cad) every row held too except the tune record rows, because the schematic tank carries less capacitance and tunes two or three codes higher than the extracted core that the record holds.

## Noise of the whole chain

The noise figure of the whole chain is a Friis estimate from .noise, because ngspice has no periodic noise analysis (`bench/cascade_noise.tcl`, run by `make datasheet`). The balun's noise factor and available gain come from .noise and AC to the tank ends. The mixer's share is its IF output noise at 4.092 MHz from .noise with the LO frozen in each switching state, averaged as powers, plus the balun's output noise at the RF and the image, referred through the mixer's conversion gain from a transient under LO drive. White noise commutated by a square wave is taken to keep its density, switch noise during the LO transitions is left out, and flicker noise at 4.092 MHz is kept. At tt, in high gain at code 9 (the bench's own default, three codes from the tuned code 6) on the extracted top cell of commit 36b0fc4, the estimate is 9.5 dB single sideband (8.3 dB behind an ideal image rejection), with the balun at 3.1 dB and 4.4 dB of available gain (`signoff sim bench/crossings.toml cascade_noise --corner tt`). On the flat extraction the bench takes the mixer out by dropping every element on a net of the mixer's own. On the three drawn blocks of commit 450a54d it read 9.1 dB. The mixer dominates, which the architecture's noise budget, made for the balun alone, did not show. The specification's noise row holds the balun.

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. It holds one row: the bank range on the whole extracted core at ss_cold, 239.28 MHz in low power and 239.51 MHz in high gain against the architecture's 240 MHz (see Tune record). The tuned codes keep their room at every corner and crossing, and the largest step holds its 20 MHz.

The tune record, both crossings records and the LO common-mode window were run again on the final circuit, benches and layout. `doc/datasheet.md` was not: it holds the run of commit 0eb2476, before the mixer bias of the Mixer bias section and the top cell. `make datasheet` prints beside every sign-off run and record the commit it ran on and writes nothing while a circuit, bench or layout file of the checkout differs from that commit, or while a record names no commit that git can check (review finding R20). It reads the tune record from `doc/tune.md` and the LO common-mode window from `doc/lo_window.md`. The mixer's configuration names a corner ss_cold with typical passives, which is not the locked ss_cold (wcs passives). The design notes on failures hold every failure met so far with its cause and fix, and the review table is `doc/design_review.rst`.

## Sign-off

The clean-clone `.ci/run` of commit f2e899b gave SIGNOFF PASS for the main, balun, bank, mixer, bias and power-down configurations, with every row met and every fault caught, and SIGNOFF OPEN for the top cell's configuration, whose bank range at ss_cold stands in `signoff/pending`. The testbench and tcltests closed with 404 passed, 0 failed. Only SIGNOFF PASS is signed off.

Siemix has no clocked or synthesised logic: mode, code and enable are decoded by static CMOS gates inside the blocks, so no OpenROAD flow and no logic fault apply.
