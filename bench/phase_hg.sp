* Siemix balun output phase, high gain
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1575.42e6 1575.42e6
wrdata phase.dat v(xdut.outp) v(xdut.outn)

* run time for the bench table
rusage totalcputime
.endc
.end
