# Extracted core too slow to simulate

The first conv_hg run on the extracted balun and bank did not finish its chain
transient within the bench's 20 minutes at tt, where the schematic took about
96 s. Three things added up:
- Magic writes every MOS finger as a device of its own (72 in the balun, 280
  in the mixer), against one multi-finger device each in the schematic.
- Each folded rsil piece is a device with its own end resistance, thermal node
  and body capacitance (152 pieces in the bank's eight pull resistors alone).
  A 10 ns profile of the chain put a third of each step in these devices.
- Every operating point failed its 100 direct Newton iterations and ended in
  gmin stepping, 15 of its 17 s on the extracted core. The trim search does 16
  of them.

Fix:
- `tcl/reduce.tcl` merges fingers with equal nets, width and length into one
  device with ng fingers and summed width and junction areas, and folds rsil
  chains of ten or more pieces into one resistor of their summed length, which
  is what signoff compares with the schematic. The folded bias and pull
  resistors read 3.5% low (one pair of end contacts for twenty) and carry no DC
  current; the mixer loads and the balun bias resistor stay piece by piece.
  signoff's pex check accepts the reduced netlists as extractions of the cells.
- Every deck and configuration sets `noopiter`, so the operating point goes
  straight to gmin stepping. The node voltages matched the default run to
  within 0.1 uV at tt.

The conv benches then took 460 to 520 s a corner on the extracted core (sign-off
run logs), with the trim search at about 20 s.
