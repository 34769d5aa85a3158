* The cells of bench nf_hg
* siemix_balun, extracted by the project
* siemix_balun
.subckt siemix_balun rfin lgin gate src outp outn vb1 vcas vdd vss
X7 rfin lgin cap_cmim l=29u w=29u
.ends
* siemix_bias
.subckt siemix_bias iref vb1 vcas vrf vtail hg hgb pd pdb vdd vss
xmn_ref_top iref iref ref_mid vss sg13_lv_nmos w=2u l=0.5u
.ends
