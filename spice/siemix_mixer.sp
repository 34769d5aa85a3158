.subckt siemix_mixer outp outn lop lon ifp ifn vrf vtail hg vdd vss

* INPUT COUPLING
* The coupling caps are large against the gates, so 88% of the tank swing reaches them.
* The tank sees about 140 fF and 4 kohm per side at 1575 MHz.
xc_inp gatep outp cap_cmim w=28u l=28u          ; 1.18 pF
xc_inn gaten outn cap_cmim w=28u l=28u
xr_biasp1 gatep biasp1 vss rsil w=0.5u l=18.73u b=0 ; 20 pieces in series, 5.6 kohm
xr_biasp2 biasp1 biasp2 vss rsil w=0.5u l=18.73u b=0
xr_biasp3 biasp2 biasp3 vss rsil w=0.5u l=18.73u b=0
xr_biasp4 biasp3 biasp4 vss rsil w=0.5u l=18.73u b=0
xr_biasp5 biasp4 biasp5 vss rsil w=0.5u l=18.73u b=0
xr_biasp6 biasp5 biasp6 vss rsil w=0.5u l=18.73u b=0
xr_biasp7 biasp6 biasp7 vss rsil w=0.5u l=18.73u b=0
xr_biasp8 biasp7 biasp8 vss rsil w=0.5u l=18.73u b=0
xr_biasp9 biasp8 biasp9 vss rsil w=0.5u l=18.73u b=0
xr_biasp10 biasp9 biasp10 vss rsil w=0.5u l=18.73u b=0
xr_biasp11 biasp10 biasp11 vss rsil w=0.5u l=18.73u b=0
xr_biasp12 biasp11 biasp12 vss rsil w=0.5u l=18.73u b=0
xr_biasp13 biasp12 biasp13 vss rsil w=0.5u l=18.73u b=0
xr_biasp14 biasp13 biasp14 vss rsil w=0.5u l=18.73u b=0
xr_biasp15 biasp14 biasp15 vss rsil w=0.5u l=18.73u b=0
xr_biasp16 biasp15 biasp16 vss rsil w=0.5u l=18.73u b=0
xr_biasp17 biasp16 biasp17 vss rsil w=0.5u l=18.73u b=0
xr_biasp18 biasp17 biasp18 vss rsil w=0.5u l=18.73u b=0
xr_biasp19 biasp18 biasp19 vss rsil w=0.5u l=18.73u b=0
xr_biasp20 biasp19 vrf vss rsil w=0.5u l=18.73u b=0
xr_biasn1 gaten biasn1 vss rsil w=0.5u l=18.73u b=0
xr_biasn2 biasn1 biasn2 vss rsil w=0.5u l=18.73u b=0
xr_biasn3 biasn2 biasn3 vss rsil w=0.5u l=18.73u b=0
xr_biasn4 biasn3 biasn4 vss rsil w=0.5u l=18.73u b=0
xr_biasn5 biasn4 biasn5 vss rsil w=0.5u l=18.73u b=0
xr_biasn6 biasn5 biasn6 vss rsil w=0.5u l=18.73u b=0
xr_biasn7 biasn6 biasn7 vss rsil w=0.5u l=18.73u b=0
xr_biasn8 biasn7 biasn8 vss rsil w=0.5u l=18.73u b=0
xr_biasn9 biasn8 biasn9 vss rsil w=0.5u l=18.73u b=0
xr_biasn10 biasn9 biasn10 vss rsil w=0.5u l=18.73u b=0
xr_biasn11 biasn10 biasn11 vss rsil w=0.5u l=18.73u b=0
xr_biasn12 biasn11 biasn12 vss rsil w=0.5u l=18.73u b=0
xr_biasn13 biasn12 biasn13 vss rsil w=0.5u l=18.73u b=0
xr_biasn14 biasn13 biasn14 vss rsil w=0.5u l=18.73u b=0
xr_biasn15 biasn14 biasn15 vss rsil w=0.5u l=18.73u b=0
xr_biasn16 biasn15 biasn16 vss rsil w=0.5u l=18.73u b=0
xr_biasn17 biasn16 biasn17 vss rsil w=0.5u l=18.73u b=0
xr_biasn18 biasn17 biasn18 vss rsil w=0.5u l=18.73u b=0
xr_biasn19 biasn18 biasn19 vss rsil w=0.5u l=18.73u b=0
xr_biasn20 biasn19 vrf vss rsil w=0.5u l=18.73u b=0

* RF PAIR AND TAIL
xm_rfp drainp gatep tail vss sg13_lv_nmos w=80u l=0.13u ng=32 ; 5 uA/um in high gain, gm/Id near 16
xm_rfn drainn gaten tail vss sg13_lv_nmos w=80u l=0.13u ng=32
xm_tail tail vtail vss vss sg13_lv_nmos w=256u l=0.26u ng=128 ; 2 um fingers at 3 uA/um for a low Vdsat

* SWITCHING QUAD
* Wide switches keep the quad source high enough for the RF pair at ss_cold with the
* stated LO common mode.
xm_sw1 ifp lop drainp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw2 ifn lon drainp vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw3 ifn lop drainn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm_sw4 ifp lon drainn vss sg13_lv_nmos w=48u l=0.13u ng=12

* CURRENT BLEED
* In high gain three quarters of each RF pair current come from these PMOS sources instead
* of the loads, so the load drop is a quarter of the tail current times rsil. That holds the
* switch Vds when rsil is high while fast switches lift the quad source. In low power the
* second reference diode cuts the bleed to half of each side current, so the switches carry
* enough current to take the RF current from the quad-source wiring.
* The load current is the difference of two large currents, so a bleed error lands on it
* three times over. The reference stack is a 1/16 copy of the tail stack, driven by the same
* vtail and vrf, and every device in it is sized for about 2% of current sigma (Pelgrom,
* 3.9 mV um NMOS and 2.2 mV um PMOS threshold mismatch, gm/Id near 10 and 6).
* The short wide PMOS keep Vsg low, so the RF copy keeps 100 mV beyond Vdsat at ss_hot.
xm_bleed_rf bleed_mid vrf bleed_tail vss sg13_lv_nmos w=10u l=0.13u ng=4 ; four RF pair fingers, 3.4 mV sigma, sets the copy's Vds only
xm_bleed_tail bleed_tail vtail vss vss sg13_lv_nmos w=16u l=0.26u ng=8  ; eight tail fingers, 1/16 of the tail, 1.9% sigma
xm_bleed_ref bleed_mid bleed_mid vdd vdd sg13_lv_pmos w=12.8u l=0.3u ng=4 ; 0.7% sigma
xm_bleed_ref_lp bleed_mid bleed_mid bleed_lp vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 ; low power only
xm_bleed_lp bleed_lp hg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; about 5 mV at 25 uA
xm_bleedp drainp bleed_mid vdd vdd sg13_lv_pmos w=76.8u l=0.3u ng=24 ; 6 times (hg) or 4 times (lp) the reference, 0.3% sigma
xm_bleedn drainn bleed_mid vdd vdd sg13_lv_pmos w=76.8u l=0.3u ng=24

* LOADS
xr_loadp1 vdd loadp1 vss rsil w=1u l=24.59u b=0 ; 7 pieces in series, 1.25 kohm, 0.2 V drop at ss_hot
xr_loadp2 loadp1 loadp2 vss rsil w=1u l=24.59u b=0
xr_loadp3 loadp2 loadp3 vss rsil w=1u l=24.59u b=0
xr_loadp4 loadp3 loadp4 vss rsil w=1u l=24.59u b=0
xr_loadp5 loadp4 loadp5 vss rsil w=1u l=24.59u b=0
xr_loadp6 loadp5 loadp6 vss rsil w=1u l=24.59u b=0
xr_loadp7 loadp6 ifp vss rsil w=1u l=24.59u b=0
xr_loadn1 vdd loadn1 vss rsil w=1u l=24.59u b=0
xr_loadn2 loadn1 loadn2 vss rsil w=1u l=24.59u b=0
xr_loadn3 loadn2 loadn3 vss rsil w=1u l=24.59u b=0
xr_loadn4 loadn3 loadn4 vss rsil w=1u l=24.59u b=0
xr_loadn5 loadn4 loadn5 vss rsil w=1u l=24.59u b=0
xr_loadn6 loadn5 loadn6 vss rsil w=1u l=24.59u b=0
xr_loadn7 loadn6 ifn vss rsil w=1u l=24.59u b=0

* IF POLE
* The plates put a pole near 106 MHz at tt (70 to 175 MHz over the corners) against the sum
* product near 3.15 GHz. Top plates on the IF nodes keep the bottom-plate load on vdd.
xc_ifp ifp vdd cap_cmim w=28.3u l=28.3u ; 1.2 pF
xc_ifn ifn vdd cap_cmim w=28.3u l=28.3u

.ends siemix_mixer
