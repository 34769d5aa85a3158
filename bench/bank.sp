* Siemix bank tuning range
.include bench/cells.sp
.param code=0 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 301 1.0e9 2.2e9
  let balun = mag(v(xdut.outp) - v(xdut.outn))
  wrdata bank_{$code}.dat balun
end

* run time for the bench table
rusage totalcputime
.endc
.end
