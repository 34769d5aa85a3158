* Siemix balun noise figure, high gain
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter
* KLU breaks .noise
.options sparse

.control
set wr_singlescale
set wr_vecnames
noise v(xdut.outp,xdut.outn) vrf lin 1 1575.42e6 1575.42e6 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
print all > contributions.txt

* run time for the bench table
rusage totalcputime
.endc
.end
