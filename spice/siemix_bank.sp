.subckt siemix_bank outp outn code0 code1 code2 code3 vdd vss

* FIXED CAPACITANCE
* Two antiparallel halves keep the bottom-plate load equal on both tank ends.
xcfixa outp outn cap_cmim w=15.59u l=15.59u   ; sets code 9 at 1575 MHz with a 9 nH tank
xcfixb outn outp cap_cmim w=15.59u l=15.59u

* SECTION 0 (LSB)
* The plates are sized against the rsil and junction load on the switch nodes,
* not in a plain binary ratio, so that every step adds the same capacitance.
xmninv0 codeb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv0 codeb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv0 gate0 codeb0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv0 gate0 codeb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp0 outp drain0 cap_cmim w=6.7u l=6.7u                 ; 21.5 fF step at tt
xsw0 drain0 gate0 source0 vss sg13_lv_nmos w=10u l=0.13u ng=4   ; section Q above 45 at ss_hot
xcn0 outn source0 cap_cmim w=6.7u l=6.7u
* An off switch sits with drain and source at vdd through codeb, so the tank swing cannot turn it on.
xrd0 drain0 codeb0 vss rsil w=0.5u l=715u b=0   ; 10 kohm, off-state loss against plate load
xrs0 source0 codeb0 vss rsil w=0.5u l=715u b=0

* SECTION 1
xmninv1 codeb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv1 codeb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv1 gate1 codeb1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv1 gate1 codeb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp1 outp drain1 cap_cmim w=8.86u l=8.86u
xsw1 drain1 gate1 source1 vss sg13_lv_nmos w=20u l=0.13u ng=8
xcn1 outn source1 cap_cmim w=8.86u l=8.86u
xrd1 drain1 codeb1 vss rsil w=0.5u l=715u b=0
xrs1 source1 codeb1 vss rsil w=0.5u l=715u b=0

* SECTION 2
xmninv2 codeb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv2 codeb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv2 gate2 codeb2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv2 gate2 codeb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp2 outp drain2 cap_cmim w=11.95u l=11.95u
xsw2 drain2 gate2 source2 vss sg13_lv_nmos w=40u l=0.13u ng=16
xcn2 outn source2 cap_cmim w=11.95u l=11.95u
xrd2 drain2 codeb2 vss rsil w=0.5u l=715u b=0
xrs2 source2 codeb2 vss rsil w=0.5u l=715u b=0

* SECTION 3 (MSB)
xmninv3 codeb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpinv3 codeb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmndrv3 gate3 codeb3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpdrv3 gate3 codeb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcp3 outp drain3 cap_cmim w=16.63u l=16.63u
xsw3 drain3 gate3 source3 vss sg13_lv_nmos w=80u l=0.13u ng=32
xcn3 outn source3 cap_cmim w=16.63u l=16.63u
xrd3 drain3 codeb3 vss rsil w=0.5u l=715u b=0
xrs3 source3 codeb3 vss rsil w=0.5u l=715u b=0

.ends siemix_bank
