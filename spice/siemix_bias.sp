.subckt siemix_bias iref vb1 vcas vrf vtail hg hgb pd pdb vdd vss

* REFERENCE INPUT
* Self-cascode pairs (short top, long bottom) are used because a single long device in weak
* inversion still gains 12% between the diode level and the pgate level at ff_cold.
xmn_ref_top iref iref ref_mid vss sg13_lv_nmos w=2u l=0.5u
xmn_ref_bottom ref_mid iref vss vss sg13_lv_nmos w=0.5u l=2u
xmn_mirror_top_a pgate iref mirror_mid vss sg13_lv_nmos w=2u l=0.5u ; 8 uA intermediate branch
xmn_mirror_bottom_a mirror_mid iref vss vss sg13_lv_nmos w=0.5u l=2u
xmn_mirror_top_b pgate iref mirror_mid vss sg13_lv_nmos w=2u l=0.5u
xmn_mirror_bottom_b mirror_mid iref vss vss sg13_lv_nmos w=0.5u l=2u
xmn_dump iref pd vss vss sg13_lv_nmos w=1u l=0.13u ; sinks the reference in power-down

* PMOS MIRROR
xmp_diode pgate pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; 2 uA/um unit density
xmp_off pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; lifts the gate line in power-down

* M1 REPLICA
* The M2 finger under vcas gives the replica the M1 drain voltage, which a plain diode
* misses by up to 0.3 V (13% of current at ss_cold).
xmp_b1_lp vb1 pgate vdd vdd sg13_lv_pmos w=19.9u l=0.5u ng=10   ; 41.7 uA, trimmed for Vsd
xmp_b1_hg b1_hg pgate vdd vdd sg13_lv_pmos w=29.1u l=0.5u ng=14 ; adds 58.3 uA
xmp_b1_sw vb1 hgb b1_hg vdd sg13_lv_pmos w=8u l=0.13u ng=2      ; 10 mV drop at 58 uA
xmn_b1_cas vb1 vcas b1_mid vss sg13_lv_nmos w=5u l=0.13u ng=1  ; one M2 finger
xmn_b1_rep b1_mid vb1 b1_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ; one M1 finger
* The 3 ohm series loss of the 2.4 nH LS model costs M1 7% of its current, so the replica
* carries 24 times that resistance. Resize it if LS changes.
xr_b1_degen b1_source vss vss rsil w=2u l=19u b=0 ; 71 ohm

* TAIL REPLICA
* Eight tail fingers under four RF fingers, 1/16 of the tail, for about 2% of current sigma
xmp_tail_lp vtail pgate vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=4   ; 25 uA
xmp_tail_hg tail_hg pgate vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=4 ; adds 25 uA
xmp_tail_sw vtail hgb tail_hg vdd sg13_lv_pmos w=4u l=0.13u
xmn_rf_rep vtail vrf rep_tail vss sg13_lv_nmos w=10u l=0.13u ng=4   ; four RF pair fingers
xmn_tail_rep rep_tail vtail vss vss sg13_lv_nmos w=16u l=0.26u ng=8  ; eight tail fingers

* RF GATE BIAS
* Narrow diodes at 62.5 uA/um sit about one tail Vdsat above the RF pair Vgs and track it
* over the corners. Four of them bring the threshold sigma from 22 to 11 mV, and the high-gain
* current lifts vrf so that the tail keeps 64 mV at ff_hot_wcs, more than 20 mV plus three
* sigma. Low power needs less, because its tail Vdsat is lower, and the lower vrf gives the
* RF pair the room instead.
xmp_rf_lp vrf pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10    ; 40 uA
xmp_rf_hg rf_hg pgate vdd vdd sg13_lv_pmos w=11.25u l=0.5u ng=5 ; adds 22.5 uA
xmp_rf_sw vrf hgb rf_hg vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn_rf_diode vrf vrf vss vss sg13_lv_nmos w=1u l=0.13u ng=4

* CASCODE GATE
* Two stacked diodes put vcas near 0.96 V in high gain and 0.88 V in low power. At 1.08 V
* and cold the source runs out of headroom and vcas settles near 1.05 V, which is still fine
* because the M1 replica follows any vcas that keeps its M2 finger saturated.
xmp_cas_lp vcas pgate vdd vdd sg13_lv_pmos w=4.16u l=0.5u ng=2   ; 8.3 uA, slews the 2 pF bypass
xmp_cas_hg cas_hg pgate vdd vdd sg13_lv_pmos w=5.84u l=0.5u ng=3 ; adds 11.7 uA
xmp_cas_sw vcas hgb cas_hg vdd sg13_lv_pmos w=2u l=0.13u
xmn_cas_top vcas vcas cas_mid vss sg13_lv_nmos w=6u l=0.13u ng=2
xmn_cas_bottom cas_mid cas_mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2

.ends siemix_bias
