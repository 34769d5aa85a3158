.subckt siemix_mixer outp outn lop lon ifp ifn vrf vtail vdd vss

* INPUT COUPLING
* The coupling caps are large against the gates, so 88% of the tank swing reaches them.
* The tank sees about 140 fF and 4 kohm per side at 1575 MHz.
xc_inp gatep outp cap_cmim w=28u l=28u          ; 1.18 pF
xc_inn gaten outn cap_cmim w=28u l=28u
xr_biasp gatep vrf vss rsil w=0.5u l=400u b=0   ; 5.6 kohm
xr_biasn gaten vrf vss rsil w=0.5u l=400u b=0

* RF PAIR AND TAIL
xm_rfp drainp gatep tail vss sg13_lv_nmos w=80u l=0.13u ng=32 ; 5 uA/um in high gain, gm/Id near 16
xm_rfn drainn gaten tail vss sg13_lv_nmos w=80u l=0.13u ng=32
xm_tail tail vtail vss vss sg13_lv_nmos w=256u l=0.26u ng=128 ; 2 um fingers at 3 uA/um for a low Vdsat

* SWITCHING QUAD
* Sized for the 0.95 V LO common mode. Wide switches keep the quad source high enough
* for the RF pair at ss_cold.
xm_sw1 ifp lop drainp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw2 ifn lon drainp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw3 ifn lop drainn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw4 ifp lon drainn vss sg13_lv_nmos w=48u l=0.13u ng=12

* CURRENT BLEED
* Three quarters of each RF pair current come from these PMOS sources instead of the loads,
* so the load drop is a quarter of the tail current times rsil. That holds the switch Vds
* when rsil is high while fast switches lift the quad source. The reference stack copies
* the tail stack, so the bleed follows the tail in both modes and at every corner.
xm_bleed_rf bleed_mid vrf bleed_tail vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; one RF pair finger
xm_bleed_tail bleed_tail vtail vss vss sg13_lv_nmos w=4u l=0.26u ng=2  ; two tail fingers, 1/64 of the tail
xm_bleed_ref bleed_mid bleed_mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm_bleedp drainp bleed_mid vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24     ; 24 times, three eighths of the tail
xm_bleedn drainn bleed_mid vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24

* LOADS
xr_loadp vdd ifp vss rsil w=1u l=180u b=0 ; 1.25 kohm, 0.2 V drop at ss_hot
xr_loadn vdd ifn vss rsil w=1u l=180u b=0

* IF POLE
* The plates put a pole near 106 MHz at tt (70 to 175 MHz over the corners) against the sum
* product near 3.15 GHz. Top plates on the IF nodes keep the bottom-plate load on vdd.
xc_ifp ifp vdd cap_cmim w=28.3u l=28.3u ; 1.2 pF
xc_ifn ifn vdd cap_cmim w=28.3u l=28.3u

.ends siemix_mixer
