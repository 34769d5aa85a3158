# Power-down current through the IF loads

The first wake bench with a power-down current figure read 46.9 uA at tt with
en low. Nothing leaked: the mixer loads tie ifp and ifn to vdd, and the next
stage's 50 kohm loads return them to vss, so about 23 uA flowed per side
whenever the chip was powered down.

Fix: the mixer runs from its own rail, vmix, fed through a 200 um PMOS header
in the power-down block whose gate is pd. The header drops about 6 mV at the
high-gain mixer current. In power-down the IF nodes fall to vss and the load
path carries nothing. wake_hg at tt then read 0.019 uA with en low and a
wake-up of 0.43 us (`signoff sim signoff/siemix.toml wake_hg --schematic`).
