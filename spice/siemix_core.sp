.subckt siemix_core vdd vss rfin lgin gate src outp outn lop lon ifp ifn iref en mode
+ code0 code1 code2 code3

* BALUN
xbalun rfin lgin gate src outp outn vb1 vcas vdd vss siemix_balun

* TUNING BANK
xbank outp outn code0 code1 code2 code3 vdd vss siemix_bank

* MIXER
* The mixer runs from its own supply rail behind the power-down header, so the IF loads
* of the next stage draw nothing through the mixer loads in power-down.
xmixer outp outn lop lon ifp ifn vrf vtail hg vmix vss siemix_mixer

* BIAS AND POWER-DOWN
xbias iref vb1 vcas vrf vtail hg hgb pd pdb vdd vss siemix_bias
xpwrdn en mode pd pdb hg hgb vb1 vcas vrf vtail vmix vdd vss siemix_pwrdn

.ends siemix_core
