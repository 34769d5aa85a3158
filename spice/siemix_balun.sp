.subckt siemix_balun rfin lgin gate src outp outn vb1 vcas vdd vss

* INPUT
* CB is four 29 um plates, because a cmim plate is at most 30 um on a side.
xcb1 rfin lgin cap_cmim w=29u l=29u          ; 5 pF in all, small series reactance
xcb2 rfin lgin cap_cmim w=29u l=29u
xcb3 rfin lgin cap_cmim w=29u l=29u
xcb4 rfin lgin cap_cmim w=29u l=29u
xrbias vb1 lgin vss rsil w=0.5u l=360u b=0   ; 5 kohm, low noise at the 50 ohm node
xcex gate src cap_cmim w=27u l=27u           ; 1.1 pF, input resonance with LG and LS

* GAIN STAGE
xm1 mid gate src vss sg13_lv_nmos w=120u l=0.13u ng=24
xm2 outp vcas mid vss sg13_lv_nmos w=120u l=0.13u ng=24
xcvcas1 vcas vss cap_cmim w=25.5u l=25.5u    ; 1.9 pF in two plates, kept small for bias settling
xcvcas2 vcas vss cap_cmim w=25.5u l=25.5u

* The dummy copies the cascode drain capacitance onto outn so that both tank ends are loaded alike.
xmdummy outn vss vss vss sg13_lv_nmos w=120u l=0.13u ng=24

.ends siemix_balun
