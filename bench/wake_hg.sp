* Siemix wake-up from power-down, high gain
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=2m rfac=0 enstart=1 ten=50n
.include bench/fixture.sp
.options reltol=1e-4 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(ifp) v(ifn) v(en)

* STEADY STATE FROM THE ENABLED OPERATING POINT
tran 3.1737568394e-11 7.3313782991e-07 0 1.5868784197e-11
linearize
let vif = v(ifp)-v(ifn)
wrdata steady.dat v(rf) vif

* FROM POWER-DOWN, EN RISING AT 50 NS
alterparam enstart=0
reset
tran 3.1737568394e-11 2.65e-06 0 1.5868784197e-11
linearize
let vif = v(ifp)-v(ifn)
wrdata wake.dat v(rf) vif v(en)

* run time for the bench table
rusage totalcputime
.endc
.end
