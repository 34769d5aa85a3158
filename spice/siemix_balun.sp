.subckt siemix_balun rfin lgin gate src outp outn vb1 vcas vdd vss

* INPUT
xcb rfin lgin cap_cmim w=58u l=58u           ; 5 pF, small series reactance
xrbias vb1 lgin vss rsil w=0.5u l=360u b=0   ; 5 kohm, low noise at the 50 ohm node
xcex gate src cap_cmim w=27u l=27u           ; 1.1 pF, input resonance with LG and LS

* GAIN STAGE
xm1 mid gate src vss sg13_lv_nmos w=120u l=0.13u ng=24
xm2 outp vcas mid vss sg13_lv_nmos w=120u l=0.13u ng=24
xcvcas vcas vss cap_cmim w=36u l=36u         ; 1.9 pF, kept small for bias settling

* The dummy copies the cascode drain capacitance onto outn so that both tank ends are loaded alike.
xmdummy outn vss vss vss sg13_lv_nmos w=120u l=0.13u ng=24

* WIRE LOADS
xwlgin lgin vss cparasitic c=20f
xwgate gate vss cparasitic c=20f
xwsrc src vss cparasitic c=20f
xwmid mid vss cparasitic c=10f
xwoutp outp vss cparasitic c=25f
xwoutn outn vss cparasitic c=25f

.ends siemix_balun
