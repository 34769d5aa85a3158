# Mixer out of headroom at the fast, hot, low-supply crossing

At ff, 1.08 V, 85 C with wcs passives the first cut's mixer_op read 15.7 mV of
margin on the tail and its bleed replica and 0.18 V across the switches in high
gain. Two things met there. The loads carried half the tail current, so their
drop followed rsil up to 0.37 V and the IF common mode fell to 0.71 V, while
the fast switches held the quad source near 0.53 V. The tail, a 128 um device
at 6.25 uA/um, had a Vdsat of 0.177 V hot against only 0.19 V across it.

Fix, both parts independent of rsil:
- The PMOS bleed now supplies three quarters of each RF pair current (24 times
  its reference instead of 16), so the loads carry a quarter of the tail and
  drop 0.2 V at ss_hot. The switch Vds at the crossing rose to 0.30 V.
- The tail is twice as wide (256 um, 3.1 uA/um), with its replicas in the bias
  block and the bleed stack widened to match, which lowered its Vdsat by
  about 18 mV at every corner.

A narrower or longer vrf diode was tried first to lift the tail's Vds. The
kit's narrow-width and length behaviour made vrf move the wrong way for some
sizes and track temperature poorly for long devices, so it was dropped.

From `signoff sim bench/crossings.toml mixer_op --schematic` at all eight
corners and crossings, the smallest margin at balance in high gain became
33.6 mV (ff_hot_wcs) and the switch Vds at least 0.295 V. Under LO drive
(mixer_lo, schematic) the smallest margin at ff_hot_wcs was 44.3 mV.
