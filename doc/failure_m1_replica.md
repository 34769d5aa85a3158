# M1 ran 20% short of its current with a plain diode replica

A diode-connected replica of M1 fingers sets vb1 at Vds = Vgs, about 0.58 V,
while M1 itself sits under the cascode at 0.33 to 0.38 V. With the kit's
channel-length modulation at l = 0.13 um, M1 carried 1.84 to 1.99 mA in high
gain instead of 2.4 mA, and the balun lost about 1.5 dB.

Fix: the replica is a low-voltage cascode stack, one M2 finger with its gate on
vcas over one M1 finger, so the replica's M1 finger sees the same Vds as M1.
A 71 ohm rsil in the replica's source copies the series loss of the 2.4 nH LS
coil model (24 times 2.97 ohm), which otherwise took another 7% of the current.
The bias operating points then gave 2.24 to 2.47 mA in high gain and 0.95 to
1.05 mA in low power over the four corners (block runs with the real balun
and coils). The replica resistor must follow LS if LS changes.
