# Device quantities frozen in transient

The first mixer_lo bench saved Vds and Vdsat of the RF pair and tail as device
quantities (@n...[vds], @n...[vdss]) and took their smallest difference over
an IF period of LO drive. The RF pair read 382 mV at ff_hot_wcs, far above
its 213 mV at balance. Writing the vectors out showed both quantities constant
through the transient while the drain node swung by 0.1 V: with the kit's OSDI
models ngspice returns the operating-point values in a transient.

Fix: Vds comes from the node voltages in the transient, and Vdsat from an
operating point taken just before it in the same run. The RF pair and tail
gates carry only their DC bias and a small RF swing, so Vdsat barely moves
over the LO period. Extracted netlists renumber devices, so the benches find
the devices by their nets in the netlist that signoff supplies.
