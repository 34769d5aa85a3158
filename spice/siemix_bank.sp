* PULL RESISTOR
* Twenty rsil pieces in series fold into a flat band. Every piece has its own end
* contacts, which the model counts, so together they are shorter than one 715 um bar.
.subckt siemix_bank_pull a b vss
xr1 a n1 vss rsil w=0.5u l=34.48u b=0
xr2 n1 n2 vss rsil w=0.5u l=34.48u b=0
xr3 n2 n3 vss rsil w=0.5u l=34.48u b=0
xr4 n3 n4 vss rsil w=0.5u l=34.48u b=0
xr5 n4 n5 vss rsil w=0.5u l=34.48u b=0
xr6 n5 n6 vss rsil w=0.5u l=34.48u b=0
xr7 n6 n7 vss rsil w=0.5u l=34.48u b=0
xr8 n7 n8 vss rsil w=0.5u l=34.48u b=0
xr9 n8 n9 vss rsil w=0.5u l=34.48u b=0
xr10 n9 n10 vss rsil w=0.5u l=34.48u b=0
xr11 n10 n11 vss rsil w=0.5u l=34.48u b=0
xr12 n11 n12 vss rsil w=0.5u l=34.48u b=0
xr13 n12 n13 vss rsil w=0.5u l=34.48u b=0
xr14 n13 n14 vss rsil w=0.5u l=34.48u b=0
xr15 n14 n15 vss rsil w=0.5u l=34.48u b=0
xr16 n15 n16 vss rsil w=0.5u l=34.48u b=0
xr17 n16 n17 vss rsil w=0.5u l=34.48u b=0
xr18 n17 n18 vss rsil w=0.5u l=34.48u b=0
xr19 n18 n19 vss rsil w=0.5u l=34.48u b=0
xr20 n19 b vss rsil w=0.5u l=34.48u b=0
.ends siemix_bank_pull

.subckt siemix_bank outp outn code0 code1 code2 code3 vdd vss

* FIXED CAPACITANCE
* Two antiparallel halves keep the bottom-plate load equal on both tank ends.
xcfixa outp outn cap_cmim w=15.59u l=15.59u   ; centres the tuned codes on the extracted core
xcfixb outn outp cap_cmim w=15.59u l=15.59u

* SECTION 0 (LSB)
* The plates are sized on the extracted bank, not in a plain binary ratio. A frequency
* step grows with the cube of the frequency, so the steps into codes 1, 2, 4 and 8 are
* each set just under 20 MHz at their worst corner, and the sections above the LSB carry
* 2.05, 4.13 and 8.39 times its capacitance at tt.
xmninv0 codeb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv0 codeb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv0 gate0 codeb0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv0 gate0 codeb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp0 outp drain0 cap_cmim w=7.14u l=7.15u   ; 23.5 fF step at tt, extracted
xsw0 drain0 gate0 source0 vss sg13_lv_nmos w=10u l=0.13u ng=4   ; section Q above 45 at ss_hot
xcn0 outn source0 cap_cmim w=7.14u l=7.15u
* An off switch sits with drain and source at vdd through codeb, so the tank swing cannot turn it on.
xrd0 drain0 codeb0 vss siemix_bank_pull   ; 10 kohm in 20 pieces, off-state loss against plate load
xrs0 source0 codeb0 vss siemix_bank_pull

* SECTION 1
xmninv1 codeb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv1 codeb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv1 gate1 codeb1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv1 gate1 codeb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp1 outp drain1 cap_cmim w=9.56u l=9.57u
xsw1 drain1 gate1 source1 vss sg13_lv_nmos w=20u l=0.13u ng=8
xcn1 outn source1 cap_cmim w=9.56u l=9.57u
xrd1 drain1 codeb1 vss siemix_bank_pull
xrs1 source1 codeb1 vss siemix_bank_pull

* SECTION 2
xmninv2 codeb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv2 codeb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv2 gate2 codeb2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv2 gate2 codeb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp2 outp drain2 cap_cmim w=13.02u l=13.04u
xsw2 drain2 gate2 source2 vss sg13_lv_nmos w=40u l=0.13u ng=16
xcn2 outn source2 cap_cmim w=13.02u l=13.04u
xrd2 drain2 codeb2 vss siemix_bank_pull
xrs2 source2 codeb2 vss siemix_bank_pull

* SECTION 3 (MSB)
xmninv3 codeb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv3 codeb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv3 gate3 codeb3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv3 gate3 codeb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp3 outp drain3 cap_cmim w=18.10u l=18.12u
xsw3 drain3 gate3 source3 vss sg13_lv_nmos w=80u l=0.13u ng=32
xcn3 outn source3 cap_cmim w=18.10u l=18.12u
xrd3 drain3 codeb3 vss siemix_bank_pull
xrs3 source3 codeb3 vss siemix_bank_pull

.ends siemix_bank
