.subckt siemix_balun rfin lgin gate src outp outn vb1 vcas vdd vss

* INPUT
* CB is four 29 um plates, because a cmim plate is at most 30 um on a side.
xcb1 rfin lgin cap_cmim w=29u l=29u          ; 5 pF in all, small series reactance
xcb2 rfin lgin cap_cmim w=29u l=29u
xcb3 rfin lgin cap_cmim w=29u l=29u
xcb4 rfin lgin cap_cmim w=29u l=29u
* RBIAS is six pieces in series. Each piece is shortened so that the ten extra contact
* heads leave the total at the value of one 360 um resistor.
xrbias1 vb1 rbias1 vss rsil w=0.5u l=58.905u b=0     ; 5 kohm in all, low noise at the 50 ohm node
xrbias2 rbias1 rbias2 vss rsil w=0.5u l=58.905u b=0
xrbias3 rbias2 rbias3 vss rsil w=0.5u l=58.905u b=0
xrbias4 rbias3 rbias4 vss rsil w=0.5u l=58.905u b=0
xrbias5 rbias4 rbias5 vss rsil w=0.5u l=58.905u b=0
xrbias6 rbias5 lgin vss rsil w=0.5u l=58.905u b=0
xcex gate src cap_cmim w=27u l=27u           ; 1.1 pF, input resonance with LG and LS

* GAIN STAGE
xm1 mid gate src vss sg13_lv_nmos w=120u l=0.13u ng=24
xm2 outp vcas mid vss sg13_lv_nmos w=120u l=0.13u ng=24
xcvcas1 vcas vss cap_cmim w=25.5u l=25.5u    ; 1.9 pF in two plates, kept small for bias settling
xcvcas2 vcas vss cap_cmim w=25.5u l=25.5u

* The dummy copies the cascode drain capacitance onto outn so that both tank ends are loaded alike.
xmdummy outn vss vss vss sg13_lv_nmos w=120u l=0.13u ng=24

.ends siemix_balun
