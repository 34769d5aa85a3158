.subckt siemix_pwrdn en mode pd pdb hg hgb vb1 vcas vrf vtail vmix vdd vss

* INPUT BUFFERS
xmn_en_1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small pin load
xmp_en_1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u    ; mid-rail threshold
xmn_en_2 enable enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_en_2 enable enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_mode_1 modeb mode vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_mode_1 modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_mode_2 modebuf modeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_mode_2 modebuf modeb vdd vdd sg13_lv_pmos w=1u l=0.13u

* ENABLE DRIVERS
xmn_pd pd enable vss vss sg13_lv_nmos w=1u l=0.13u   ; ns edges into clamps and mirror gates
xmp_pd pd enable vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; balances the nmos
xmn_pdb pdb enb vss vss sg13_lv_nmos w=1u l=0.13u
xmp_pdb pdb enb vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* MODE DECODE
xmn_nand_a hgn enable nand_mid vss sg13_lv_nmos w=1u l=0.13u ; stacked, so twice the width
xmn_nand_b nand_mid modebuf vss vss sg13_lv_nmos w=1u l=0.13u
xmp_nand_a hgn enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp_nand_b hgn modebuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_hg hg hgn vss vss sg13_lv_nmos w=1u l=0.13u
xmp_hg hg hgn vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmn_hgb hgb hg vss vss sg13_lv_nmos w=1u l=0.13u
xmp_hgb hgb hg vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* BIAS CLAMPS
xmn_clamp_vb1 vb1 pd vss vss sg13_lv_nmos w=2u l=0.13u     ; under 20 mV at 5 uA, few fF on the node
xmn_clamp_vcas vcas pd vss vss sg13_lv_nmos w=2u l=0.13u
xmn_clamp_vrf vrf pd vss vss sg13_lv_nmos w=2u l=0.13u
xmn_clamp_vtail vtail pd vss vss sg13_lv_nmos w=2u l=0.13u

* MIXER SUPPLY HEADER
xmp_header vmix pd vdd vdd sg13_lv_pmos w=200u l=0.18u ng=40 ; 13 mV at 0.88 mA, 0.18 uA off at ff_hot_wcs

.ends siemix_pwrdn
