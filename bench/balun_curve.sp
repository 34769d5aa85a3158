* Siemix input match and balun balance across the band, high gain
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xdut.outp) v(xdut.outn)
ac lin 121 1545e6 1605e6
wrdata balun_curve.dat v(rfin) v(xdut.outp) v(xdut.outn)

* worst S11 over the band, from the 1 V source behind 50 ohm
let zin = 50 * v(rfin) / (1 - v(rfin))
let s11_curve_db = vecmax(db((zin - 50) / (zin + 50)))
print s11_curve_db

* run time for the bench table
rusage totalcputime
.endc
.end
