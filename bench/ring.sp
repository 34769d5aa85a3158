* Siemix balun ring-down and input impedance
.include bench/cells.sp
.param code=0 hgmode=1 rfamp=0 rfac=1 enstart=1 ten=0
.include bench/fixture.sp
* The LO rests at its common mode, so its feedthrough does not hide a slow ring. This
* follows the fixture, whose own value it replaces.
.param loamp=0
.options reltol=1e-4 method=gear noopiter

* CHARGE KICKS
* About 8 fC each: both tank ends together at 1 ns, in antiphase at 6 ns, outp alone at
* 11 ns and the cascode gate at 16 ns, each followed by 5 ns of ring-down.
ikick_cmp 0 xdut.outp pulse(0 0.5m 1n 5p 5p 10p 1)
ikick_cmn 0 xdut.outn pulse(0 0.5m 1n 5p 5p 10p 1)
ikick_dmp 0 xdut.outp pulse(0 0.5m 6n 5p 5p 10p 1)
ikick_dmn 0 xdut.outn pulse(0 -0.5m 6n 5p 5p 10p 1)
ikick_p 0 xdut.outp pulse(0 0.5m 11n 5p 5p 10p 1)
ikick_cas 0 xdut.xcore.vcas pulse(0 0.5m 16n 5p 5p 10p 1)

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xdut.outp) v(xdut.outn) v(xdut.xcore.vcas)
foreach code 0 15
  foreach level 1 0
    alterparam code=$code
    alterparam hgmode=$level
    reset

    * INPUT IMPEDANCE PAST FT
    ac dec 40 1e8 2e11
    wrdata zin_{$code}_{$level}.dat v(rfin)

    * RING-DOWN, 2 PS STEPS
    tran 1e-12 21.6e-9 0 2e-12
    linearize
    wrdata ring_{$code}_{$level}.dat v(xdut.outp) v(xdut.outn) v(xdut.xcore.vcas)
  end
end

* run time for the bench table
rusage totalcputime
.endc
.end
