* Siemix input match, high gain
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
ac lin 61 1545e6 1605e6
wrdata s11.dat v(rfin)

* run time for the bench table
rusage totalcputime
.endc
.end
