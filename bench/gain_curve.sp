* Siemix balun response across the tank ends at every code, both modes
.include bench/cells.sp
.param code=0 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn)
foreach mode 1 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam hgmode=$mode
    alterparam code=$code
    reset
    ac lin 321 1.2e9 2.0e9
    let balun = mag(v(xdut.outp) - v(xdut.outn))
    let peak = vecmax(db(balun / 0.5))
    echo "peak_db_{$mode}_{$code} = $&peak"
    wrdata gain_{$mode}_{$code}.dat balun
  end
end

* run time for the bench table
rusage totalcputime
.endc
.end
