# Source noise at 290 K: the resistor temp parameter is an offset

The first noise figure runs put `temp=16.85` on the 50 ohm source resistor to
hold it at 290 K. A check deck with the source resistor alone read 0.39 dB
instead of 0 dB. In ngspice 45 the instance `temp` of a resistor acts as an
offset from the circuit temperature: 16.85 gave 317 K at 27 C, and -40 gave
260 K, the same as `dtemp`.

Fix: the source resistor is simulated with `noisy=0`, so `.noise` returns only
the noise that the circuit adds, referred to the source. The noise factor is
then 1 + en^2 / (4 k 290 K 50 ohm), which is the IEEE definition at every
corner temperature (`measure::nf_db`, with tcltest cases). The coils and the
circuit stay at the corner temperature.
