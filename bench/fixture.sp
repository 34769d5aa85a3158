* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iref 0 iref 4u

* LO, 300 MV PEAK EACH SIDE FROM 50 OHM
.param vlo=0.93 loamp=0.3
vlop lo_p 0 dc {vlo} sin({vlo} {loamp} 1571.328e6 0 0 0)
rlop lo_p lop 50
vlon lo_n 0 dc {vlo} sin({vlo} {loamp} 1571.328e6 0 0 180)
rlon lo_n lon 50

* RF SOURCE
* The source resistor is noiseless so that .noise returns only the added noise,
* which the noise figure then sets against the source noise at 290 K.
vrf rf 0 dc 0 ac {rfac} sin(0 {rfamp} 1575.42e6)
rrf rf rfin 50 noisy=0

* CONTROL PINS THROUGH 1 KOHM
* The mode pin flips to the other mode at tflip and back at tback, and the bank code goes
* to mcode and back with it. Both edges lie past the end of every run unless a bench moves
* them.
.param tflip=1 tback=2 mcode={code}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param mbit0={mcode-2*floor(mcode/2)}
.param mbit1={floor(mcode/2)-2*floor(mcode/4)}
.param mbit2={floor(mcode/4)-2*floor(mcode/8)}
.param mbit3={floor(mcode/8)-2*floor(mcode/16)}
ven en_drive 0 pwl(0 {enstart*vdd} {ten} {enstart*vdd} {ten+1n} {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {hgmode*vdd} {tflip} {hgmode*vdd} {tflip+1n} {(1-hgmode)*vdd}
+ {tback} {(1-hgmode)*vdd} {tback+1n} {hgmode*vdd})
rmode mode_drive mode 1k
vcode0 code0_drive 0 pwl(0 {bit0*vdd} {tflip} {bit0*vdd} {tflip+1n} {mbit0*vdd}
+ {tback} {mbit0*vdd} {tback+1n} {bit0*vdd})
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 {bit1*vdd} {tflip} {bit1*vdd} {tflip+1n} {mbit1*vdd}
+ {tback} {mbit1*vdd} {tback+1n} {bit1*vdd})
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pwl(0 {bit2*vdd} {tflip} {bit2*vdd} {tflip+1n} {mbit2*vdd}
+ {tback} {mbit2*vdd} {tback+1n} {bit2*vdd})
rcode2 code2_drive code2 1k
vcode3 code3_drive 0 pwl(0 {bit3*vdd} {tflip} {bit3*vdd} {tflip+1n} {mbit3*vdd}
+ {tback} {mbit3*vdd} {tback+1n} {bit3*vdd})
rcode3 code3_drive code3 1k

* IF LOAD
rloadp ifp vss 50k
cloadp ifp vss 100f
rloadn ifn vss 50k
cloadn ifn vss 100f

xdut vdd vss rfin lop lon ifp ifn iref en mode code0 code1 code2 code3 siemix
