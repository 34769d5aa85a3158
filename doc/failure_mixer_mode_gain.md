# Low-power mixer gain with fixed rsil loads

With fixed loads the mixer gain changes between the modes only by the RF pair
gm, about 4.4 dB. The load drop at ss_hot (at most 0.38 V with rsil 35% high)
caps the load resistance, so the first cut gave 4.98 dB in high gain and
1.5 dB in low power at tt, under the 3 dB low-power floor of the budget.

Fix: PMOS bleed sources supply half of each RF pair current, so the loads
carry half the current and can be twice as large for the same drop. The bleed
reference copies the tail stack (one RF finger under vrf, one tail finger under
vtail), so it follows the tail in both modes and at every corner. The mixer
block runs then gave 9.9 dB (high gain) and 5.5 dB (low power) at tt, and 7.9
and 3.5 dB at ff_cold, where rsil is 32% low. The tail keeps only 30 to 50 mV
beyond Vdsat in high gain, which the mixer_op rows watch.
