# Mixer headroom under mismatch

## What was seen

Thirty fixed-seed mismatch samples of `mixer_op` on the extracted core of the
signed-off mixer missed the own headroom rows in about a third of the samples.
At ff_hot_wcs the low-power switch Vds fell to 0.234 V and the high-gain margin
to -13.4 mV; at ss_hot the high-gain margin fell to -19.5 mV. We ran the same
samples again with `signoff sim signoff/siemix_mixer.toml mixer_op --corner
ss_hot,ff_hot_wcs --samples 30` before changing anything:

| Figure | ss_hot | ff_hot_wcs |
|---|---|---|
| IF common mode, high gain, sigma | 31 mV | 31 mV |
| Smallest margin, high gain, worst sample | -15.5 mV | -8.4 mV |
| Switch Vds, worst sample, high gain / low power | 0.334 / 0.338 V | 0.234 / 0.235 V |

## Cause

Three things met.

- The load current is the tail current less the bleed, and in high gain the
  bleed is three quarters of it, so a bleed error reaches the load current three
  times over. The tail came from a two-finger replica in the bias block and the
  bleed from a two-finger tail copy and a 2 um PMOS diode in the mixer, each
  with 4 to 5% of current sigma. The load current spread by about 15%, which is
  30 mV of IF common mode.
- The tail's Vds is vrf less the RF pair's Vgs, and vrf came from one
  0.25/0.13 um diode with 22 mV of threshold sigma against 33 mV of nominal tail
  margin at ff_hot_wcs. The bleed stack's tail copy sits at the same Vds and
  failed first.
- The RF copy of the bleed stack had its drain one PMOS Vsg below the mixer
  rail, 0.40 V at ss_hot, which left it 39 mV beyond Vdsat before any mismatch.

## Fix

- The bleed stack is a 1/16 copy of the tail stack (eight tail fingers under
  four RF fingers) and the bias block's tail replica is the same size, so each
  copy holds about 2% of current sigma. The PMOS reference diodes are 12.8 um
  and the bleed sources 76.8 um, both at L 0.3 um. The short wide PMOS lower
  Vsg, so the RF copy keeps 111 mV beyond Vdsat at ss_hot on the schematic.
- vrf comes from four of the old diodes in parallel (11 mV of sigma). In high
  gain they carry 62.5 uA instead of 50 uA, which lifts vrf by about 26 mV and
  gives the tail 64 mV at ff_hot_wcs. Low power keeps 40 uA, because its lower
  tail Vdsat needs less and the RF pair gets the room.
- The low-power bleed is half of each side current instead of 37%, which lifts
  the low-power IF common mode by about 45 mV at ff_hot_wcs.
- The lifted vrf costs the RF pair the same 26 mV, so the LO common mode moved
  down to the centre of the window common to every corner and crossing
  (`doc/lo_window.md`).

A bleed stack with no RF copy, its tail copy on the PMOS diode, was tried on
the schematic first. Its tail copy then sat at 0.4 to 0.7 V against the tail's
0.2 V, and the extra channel-length current lifted the IF common mode by 80 to
140 mV depending on the corner, so far that the switch Vds fell to 0.20 V at
ff_cold in high gain.

## Runs that showed the fix

`signoff run signoff/siemix_mixer.toml` on the extracted mixer of the fix, with
the LO common mode at 0.93 V, met all 25 rows in the clean-clone run of commit
a3256a2. Over 30 samples:

| Figure | ss_hot | ff_hot_wcs |
|---|---|---|
| IF common mode, high gain, sigma | 17.7 mV | 17.2 mV |
| Smallest margin at balance, high gain, worst sample | 46.3 mV | 46.1 mV |
| Smallest margin under LO drive, high gain, worst sample | 69.5 mV | 52.4 mV |
| Switch Vds, worst sample, high gain / low power | 0.379 / 0.394 V | 0.280 / 0.292 V |

The mixer's own low-power gain under LO drive at ff_cold fell from 3.86 to
3.33 dB in the same run, against its 3 dB row.
