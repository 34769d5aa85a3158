.include coils.sp

.subckt siemix vdd vss rfin lop lon ifp ifn iref en mode code0 code1 code2 code3

* DRAWN CORE
xcore vdd vss rfin lgin gate src outp outn lop lon ifp ifn iref en mode code0 code1 code2
+ code3 siemix_core

* COILS
xlg lgin gate coil_q8 l=9n
xls src vss coil_q8 l=2.4n
* the tap goes to vdd and the cascode drives the outp end, so outn swings in antiphase
xtank outp vdd outn coil_tapped l=9n

.ends siemix
