Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Findings R1 to R8 came with failing cases that
were worked by hand against the locked coil model and the kit's model cards.
R9 came from a second reading of the plan and was not simulated before the fix.
The plan was fixed for every finding and no limit was eased. Findings R10 to
R16 came from a review of the first transistor cut, which was run at its four
corners and at four crossings before the core was drawn. R17 came from the
sign-off run on the extracted core. Its first fix, with an 8-times low-power
bleed, was read by a reviewer who had only the specification, the plan and the
change, and who worked its headroom, power-down, mode switching and layout
through by hand and with operating points. The reading found the two faults
now listed under R17 and the 12-times bleed answers both. Findings R18 to R27
came from a review of the signed-off core, which ran 30 mismatch samples of the
mixer's operating point on the extracted core and conv at three LO common
modes, and from a reading of the revised plan. R18 to R27 are entered
below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bank section returned to vss on one side moves the balun phase by
       only 2 to 4 degrees at tt, because each tank half has a common-mode
       impedance of a few ohms from the tap. A bank fault can't be caught by
       the phase rows.
     - blocker
     - The phase fault swaps the pins of the tapped coil instead (tap on
       outn, an end on vdd), which gives about 358 degrees.
     - The ``tank_pins`` fault entry on ``phase_hg``. A run of the patched
       copy read 358.8 to 359.2 degrees at the four corners (schematic).
   * - R2
     - Once balun, bank and mixer have layouts, the benches simulate the
       extracted netlists, so a fault that patches only a schematic changes
       nothing.
     - major
     - A fault in a drawn block patches both the schematic and the block's
       layout script and rebuilds with ``make layout pex``.
     - The ``missing_tie`` fault patches ``layout/siemix_balun.tcl`` and
       rebuilds with ``make layout``; the ``short_loads`` fault patches
       ``spice/siemix_mixer.sp`` and ``layout/siemix_mixer.tcl`` and rebuilds
       with ``make layout pex``. Both were caught in the clean-clone run of
       commit f2e899b (6 LU.b areas; 6.3 dB of model low-power gain).
   * - R3
     - rsil is 35% high at ss_hot, so mixer loads sized at ss_cold leave the
       IF common mode at 0.57 to 0.68 V with the switches in triode. At
       ff_cold the loads cost 3.3 dB of mixer gain.
     - major
     - Headroom is closed at ss_hot (load drop at most 0.38 V) and at ss_cold
       (RF pair saturated) with one LO common mode. The gain floor is taken
       at ff_cold and rsil time constants at ss_hot.
     - The ``mixer_op`` bench, which prints Vds minus Vdsat of every mixer
       device and the IF common mode at every corner, with its own rows in
       ``signoff/siemix.toml``. ``wake_lp`` runs at ss_hot.
   * - R4
     - A bias node with a 1 us time constant reaches 1 dB of its final gain
       2.22 us after en, but a final gain taken from the end of a 3 us run
       reads 1.96 us. Unsliding one-period windows quantise by 244 ns and a
       run that never settles still gave a number.
     - major
     - The final gain comes from a steady-state transient in the same deck.
       Windows of one IF period slide in quarter-period steps, and a run whose
       last windows are more than 0.2 dB from the final gain prints no figure.
     - tcltest cases of ``measure::wake_time``: 1 us reads 2.2 us, 0.3 us
       reads 0.67 us, a moving envelope fails. The ``wake_hg`` and ``wake_lp``
       benches use that procedure.
   * - R5
     - With no shared results the model bench reran both wake and chain
       transients at every corner, and a fault on it reran all of that:
       170 to 290 CPU minutes, past the CI limit on 2 cores.
     - major
     - The model takes its balun parameters from AC and its mixer gain from
       chain transients of one IF period; its wake-up and mode-change delays
       come from one 2.05 us transient of its own (R22). Faults are aimed at
       short benches, with the model bench at tt alone.
     - The ngspice time of every bench at tt and at its slowest corner,
       taken from the sign-off logs of the clean-clone run of commit
       f2e899b, is in the README's bench table (the model bench 553 to
       583 s a corner).
   * - R6
     - The plan accepted 30 to 80 ohm with 30 ohm of reactance, but
       30 + j30 ohm is -7.5 dB and 80 + j30 ohm is -9.95 dB.
     - minor
     - The input impedance is held within 30 ohm of 61 ohm at both band
       edges at every corner.
     - The tcltest of ``measure::s11_db`` (30 + j30 ohm reads -7.5 dB) and
       ``s11_hg``, which prints the impedance at 1545 and 1605 MHz.
   * - R7
     - 240 MHz in 15 equal capacitance steps gives frequency steps of 19.8
       to 12.9 MHz, so a largest step of 16 MHz and a centre within 8 MHz
       could not hold. A Q of 8 loses 0.39 dB at 30 MHz off centre.
     - minor
     - At least 240 MHz of range, a largest step of at most 20 MHz, a tuned
       centre within 10 MHz and a flatness of 0.4 dB.
     - ``make tune`` records all 16 centre frequencies per mode at every
       corner and crossing with the range, the largest step and the centre
       error against these targets. The own row ``bank_step`` holds the
       largest step on the whole extracted core, and ``bank_range`` holds the
       range in the bank's and the top cell's configurations; the range on
       the routed core is 0.7 MHz short at ss_cold (open item, R21).
   * - R8
     - The noise budget added contributions in dB (3.1 dB). Combined as noise
       factors the same parts give 2.6 dB, and the tank term was missing.
     - minor
     - The budget combines noise factors and names the tank term.
     - ``nf_hg`` prints the five largest noise sources at 1575.42 MHz at
       every corner, ss_hot included.
   * - R9
     - Gain taken over the loaded pin voltage hides the input mismatch. In
       low power gm roughly halves and the input falls to about 30 ohm, so
       the pin gets 0.375 of the source voltage instead of 0.5 and the
       reported gain is 2.5 dB high. Low-power S11 is only a stretch row, so
       nothing else would catch it.
     - major
     - Gain is the IF amplitude over half the open-circuit amplitude of the
       50 ohm source, as seen by a system that drives the chip from 50 ohm.
       The conv benches print the pin-referred figure as well. In the first
       sign-off run the pin-referred low-power gain read 0.5 to 0.9 dB above
       the source-referred one at the four corners.
     - ``conv_hg`` and ``conv_lp`` (``gain_db`` and ``gain_pin_db``). The
       wake benches take gain ratios against their own final gain, so the
       definition does not move them. The model bench uses the same
       definition.
   * - R10
     - At ff, 1.08 V, 85 C with wcs passives the first cut's mixer kept
       15.7 mV beyond Vdsat and 0.18 V across the switches in high gain, and
       conv_hg fell to 26.9 dB. The load drop follows rsil up while the quad
       source follows the LO common mode minus a fast Vgs. A figure at balance
       under-reads it, because the quad source rises near the LO peaks.
     - major
     - The PMOS bleed carries three quarters of each RF pair current, so the
       loads drop 0.2 V at ss_hot, and the tail is twice as wide for a lower
       Vdsat. Neither follows rsil. The LO common mode stayed 0.95 V, and
       later moved to 0.93 V (R19).
     - ``mixer_lo`` in the mixer's configuration: smallest Vds minus Vdsat of
       the RF pair and tail over one IF period of LO drive and the mixer's
       conversion gain, at tt, ss_hot, ff_cold and this crossing. The LO
       common-mode window at every corner and crossing, and conv_hg at the
       crossing, are in the crossings record.
   * - R11
     - The IF difference carried about 12 mV peak to peak near 3.15 GHz on a
       64 mV peak-to-peak IF, because only the 100 fF load filtered it.
     - minor
     - A 1.2 pF cmim across each load puts the IF pole near 106 MHz at tt,
       70 to 175 MHz over the corners.
     - ``conv_hg`` at tt moved from 30.2 to 29.7 dB with this and the R10 change
       together (schematic). No plot of the IF waveform was made.
   * - R12
     - The schematic tuned from code 5 (wcs cmim) to code 14 (bcs cmim).
       Extraction adds tank capacitance and moves every code down, so the wcs
       corners could run out of code 0.
     - major
     - The fixed bank capacitance is checked on the extracted core. Extraction
       moved every code down by about 3, to codes 2 to 10 over the corners
       and crossings, which leaves room at both ends, so the fixed plates
       stay at 15.59 um. The section plates grew by 10% in side, because
       extraction took 12% of the bank's range.
     - Own rows ``trim_room_hg`` and ``trim_room_lp`` hold the tuned code
       between 1 and 14 at every corner; the crossings record on the
       extracted core.
   * - R13
     - No bench printed the supply current with en low, so a leaking clamp or
       a mirror left on would pass every row.
     - minor
     - The wake benches print the supply current with en low, averaged over
       96 LO periods from 30 ns, before en rises at 100 ns. The first reading,
       46.9 uA, was the next stage's 50 kohm loads pulling current through
       the mixer loads, so the mixer now runs behind a PMOS header that pd
       turns off.
     - Own rows ``idd_pd_hg`` and ``idd_pd_lp``, at most 1 uA at every corner.
   * - R14
     - Nothing checked the balun for oscillation. A loop at the tank's common
       mode, the mixer RF pair as a source follower or M2 on a lightly
       decoupled vcas reaches rfin only through the cascode's isolation, so the
       input impedance is a poor window.
     - minor (a missing check)
     - A ring-down transient with 2 ps steps at codes 0 and 15 in both modes,
       with charge kicks into both tank ends together, in antiphase, outp
       alone and vcas, and the input impedance swept to 200 GHz in both
       modes.
     - Own rows ``ring_decay`` (every ring keeps at most half its amplitude
       over 3 ns) and ``input_real_part`` (positive) in the balun's
       configuration at tt, ss_hot and ff_cold.
   * - R15
     - Halving the mixer loads costs about 6 dB, and the low-power chain gain
       at its worst corner was 21.7 dB, so the fault would pass the 12 dB row.
     - major
     - The load fault is a dropped zero in the load length, in the schematic
       and in ``layout/siemix_mixer.tcl``, caught by the model's low-power gain row.
     - The ``short_loads`` fault on ``model_gain_lp``, which read 6.3 dB at
       tt against 12 dB in the clean-clone run of commit f2e899b.
   * - R16
     - The wake benches took 370 to 411 s a corner, and the model bench and
       its fault add whole-chain runs at every corner. A crossing added to
       ``signoff/siemix.toml`` would rerun every locked row.
     - major
     - Crossings live in the block configurations and in
       ``bench/crossings.toml``, run by ``make crossings`` outside CI. The wake
       transients stop 0.85 us after en, so the last four windows of the
       settling test start at least 0.42 us after en.
     - The README's bench time table from the sign-off logs on the extracted
       core.
   * - R17
     - After extraction the mixer's low-power conversion gain was 1.93 dB at
       ff_cold against its 3 dB budget. With the 24-times bleed each switch
       pair carries a quarter of its side current in low power, and 90 fF of
       quad-source wiring takes the RF current that the slow switches refuse.
     - minor (an own row; the chain's low-power row held by 7.5 dB)
     - The bleed depends on the mode: a second reference diode switched in by
       hg halves it to 12 times in low power. The mixer gains an hg port.
       Switching the bleed off, or 8 times, let the low-power switch Vds fall
       to 0.24 V at ff_hot_wcs.
     - Own rows ``mixer_gain_lp`` and ``lo_margin_lp`` in the mixer's
       configuration at tt, ss_hot, ff_cold and ff_hot_wcs, and its headroom
       rows of ``mixer_op`` at ff_hot_wcs.
   * - R18
     - 30 mismatch samples of ``mixer_op`` on the extracted core missed the
       headroom rows in about a third of the samples: 0.234 V of low-power
       switch Vds and -13.4 mV of high-gain margin at ff_hot_wcs, -19.5 mV at
       ss_hot on the bleed stack's RF copy. The load current is the tail less
       a bleed three times larger, each from its own two-finger copy.
     - major
     - The bleed stack and the bias block's tail replica are 1/16 copies of
       the tail stack and the PMOS reference 12.8 um, about 2% of current
       sigma each. Short wide PMOS (L 0.3 um) keep the RF copy 100 mV beyond
       Vdsat at ss_hot. The low-power bleed is half of each side current.
     - Own rows with 30 samples at ss_hot and ff_hot_wcs in both modes in the
       mixer's configuration: margin at balance and under LO drive, switch
       Vds, IF common mode.
   * - R19
     - At ff_hot_wcs the high-gain gain fell from 29.65 to 27.17 dB between
       LO common modes of 0.90 and 1.00 V, the stated 0.95 V lay about 20 mV
       under the top of the window, and the command benches ignored
       ``--at vlo=``.
     - major
     - Every bench takes the LO common mode from the fixture's ``.param vlo``
       or from ``SIGNOFF_VLO``, and a command bench stops on a parameter it
       does not use. The window was measured at both edges at every corner
       and crossing on the extracted core, and the stated value moved to the
       centre of the window common to all of them.
     - ``doc/lo_window.md`` (``make window``); tcltests ``parameters-*``,
       ``bench_parameters-1`` and ``lo_common_mode-*``.
   * - R20
     - The README and the datasheet cited the clean-clone run of 0eb2476
       after four later commits had changed the mixer header, the bank
       plates, the chain window and the bank steps; the datasheet's tune
       table showed records of 500a763, and this table still listed built
       checks as not built.
     - major
     - ``make datasheet`` prints beside each sign-off run and record the
       commit that it ran on, and writes nothing while a circuit, bench or
       layout file (``spice/``, ``bench/``, ``layout/``, ``model/`` and the
       simulation and measurement scripts) differs between that commit and
       the checkout, or while a record names no commit that git can check.
       The tune record is one file, the failure notes are one file, and this
       table was read against the files.
     - tcltests ``stale-1`` to ``stale-7`` on a scratch repository: a record
       from another circuit is refused with the file named, a record at the
       checkout passes, local changes and unknown commits are refused, and
       ``generator-2``: stale records stop the generator before anything is
       written. The README and ``doc/datasheet.md`` were regenerated from the
       clean-clone run of commit 7f27231, the records from runs on commits
       f409f1e, 3043cad and 89731f6, whose circuit, benches and layout are
       those of 7f27231.
   * - R21
     - Bias and power-down were simulated as schematics with no wire loads,
       and nothing carried the wiring between the three drawn cells (tank
       ends to bank and mixer, bias lines, the mixer's supply header). The
       bank range of 250 MHz at ss_hot was judged with schematic balun and
       mixer, in high gain only.
     - major
     - Bias and power-down are drawn, and the top cell ``siemix_core``
       places the five blocks and routes the tank ends as a mirrored pair,
       the bias and mode lines, the supply trunks and the pins, with the
       coils left as pins. Every row of the main configuration runs on its
       extraction, and the bank sections were trimmed on it. The range on
       the routed core stays 0.7 MHz short at ss_cold (open item).
     - DRC, LVS and the ``bank_range`` row in both modes in the top cell's
       configuration, the bias and power-down configurations with their own
       rows, and every row of the main configuration on the extracted top
       cell.
   * - R22
     - The phase, s11, nf and wake decks ran at a fixed code 9 while the tuned
       code spans 2 to 10 over the corners. Power-down current was never run
       at ff, 85 C and 1.32 V, its worst leakage case. The ring-down ran in
       high gain only. The model's wake-up delay was bias settling (0.29 us
       at tt) against the chain's 1 dB wake-up of 0.43 us, and no bench
       changed mode while running.
     - minor
     - s11, phase, nf and wake are command benches (``bench/tuned.tcl``)
       that pick their code by the trim search of ``conv`` at their own
       corner, mode and sample. A 0.1 us en-low deck, ``pd_leak``, runs at
       ff_hot_high in the mixer's configuration, and the ring-down runs in
       both modes. The model bench's own transient starts from power-down in
       high gain, drops to low power 0.8 us after en and steps back 0.6 us
       later. Its 1 dB wake-up and both mode-change times are the model's
       delays, and the model holds ``if_valid`` low for the mode delay after
       a mode edge.
     - Own rows ``pd_leak_hg`` and ``pd_leak_lp`` (ff_hot_high),
       ``ring_decay`` in both modes, ``wake_chain_hg``, ``mode_change_lp``
       and ``mode_change_hg`` at every locked corner; the model testbench's
       mode-change cases; tcltests ``edge_settling-*``. In the clean-clone
       run of commit b186fa2: 0.72 uA at ff_hot_high, rings of 0.41 (hg)
       and 0.25 (lp) at ss_hot, wake-up 0.31 to 0.37 us and mode changes
       0.24 to 0.31 us.
   * - R23
     - The tail's Vds is vrf less the RF pair's Vgs, and vrf came from one
       0.25/0.13 um diode with 22 mV of threshold sigma against 33 mV of
       nominal tail margin at ff_hot_wcs.
     - major
     - Four such diodes (11 mV of sigma), with 62.5 uA in high gain to lift
       vrf by about 26 mV, so the tail keeps 64 mV at ff_hot_wcs. Low power
       keeps 40 uA.
     - The 30-sample margin rows of R18.
   * - R24
     - Mismatch samples of a full ``mixer_lo`` run (about 6 minutes each)
       and gain rows at new offsets would have taken CI to about 240 CPU
       minutes.
     - major
     - ``mixer_op`` takes each sample at balance and over 16 LO periods after
       25 ns of LO drive with no RF, and the window rows sit in the mixer's
       configuration alone.
     - In the clean-clone run of commit a3256a2 the 64 ``mixer_op`` runs of
       the mixer's configuration took 17 to 22 s each and the whole
       ``.ci/run`` 16.5 minutes on 8 cores. With the model bench's mode
       transient and the trim searches of the short benches, the run of
       commit b186fa2 took 25.4 minutes, and on the extracted top cell the
       run of commit f2e899b 27.0 minutes; the README's bench table.
   * - R25
     - Conversion gain stays 8 to 10 dB above its rows through both window
       edges, so gain rows at the stated LO common mode plus and minus 50 mV
       could not fail.
     - major
     - The rows hold the figures that set the edges: the RF pair and tail
       margins under drive at ss_cold and ss_hot 50 mV low, the switch Vds
       and IF common mode at ff_hot_wcs 50 mV high.
     - Own ``window_*`` rows in the mixer's configuration, and tcltest
       ``lo_common_mode-4``, which keeps their levels 50 mV from the stated
       value.
   * - R26
     - The revised plan took the decks' codes from the tune records, which
       ``make tune`` writes outside CI. A record one code stale (13 to 20 MHz)
       would leave the phase, s11, nf and wake rows passing off tune as the
       tank moves.
     - major
     - No bench reads a record. Each runs the 16-code trim search itself
       (``sim::tuned_code``, a few seconds of AC), and ``conv`` prints the
       difference between its code and the committed record's.
     - Own rows ``tune_record_hg`` and ``tune_record_lp`` (difference zero)
       at the four locked corners, zero everywhere in the clean-clone runs of
       commits b186fa2 and f2e899b; tcltests ``recorded_code-*``.
   * - R27
     - In the planned L5 mode the input's series resonance of LG, LS, CB,
       CEX and Cgs, tuned to 1575.42 MHz, leaves about -67 ohm of reactance
       at 1176.45 MHz, so S11 would be -5.1 to -5.6 dB with a band capacitor
       across the tank alone.
     - major (L5 mode)
     - The L5 mode also switches a capacitance across gate and source that
       raises the input's series capacitance by the same factor of 1.8 as
       the tank's, with its off state and switch noise shown in the L1 S11
       and noise rows.
     - S11 rows at every corner in both bands once the L5 mode is built;
       not run yet, because the L5 mode is not built.
   * - R28
     - Extracted figures came from the reduced netlist, which tunes higher
       than Magic's; vdd, the tank's tap, was never said to need an RF ground.
     - major
     - The README and datasheet say both.
     - Documents only; no row.
