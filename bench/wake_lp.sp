* Siemix wake-up from power-down, low power
.include bench/cells.sp
.param code=9 hgmode=0 rfamp=2m rfac=0 enstart=1 ten=100n
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(ifp) v(ifn) v(en) i(vsupply)

* STEADY STATE FROM THE ENABLED OPERATING POINT
* 50 ns of settling before a one-period window, as in the conv and model benches
tran 3.1737568394e-11 2.9437927664e-07 0 1.5868784197e-11
linearize
let vif = v(ifp)-v(ifn)
wrdata steady.dat v(rf) vif

* FROM POWER-DOWN, EN RISING AT 100 NS
* The run ends 0.85 us after en. The gain settles to 0.02 dB of its final value within
* 0.65 us at every corner, so the last four windows still decide the settling test.
alterparam enstart=0
reset
tran 3.1737568394e-11 9.5e-07 0 1.5868784197e-11
linearize
let vif = v(ifp)-v(ifn)
let idd = -i(vsupply)
wrdata wake.dat v(rf) vif v(en) idd

* run time for the bench table
rusage totalcputime
.endc
.end
