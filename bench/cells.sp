.include ../spice/siemix_balun.sp
.include ../spice/siemix_bank.sp
.include ../spice/siemix_mixer.sp
.include ../spice/siemix_bias.sp
.include ../spice/siemix_pwrdn.sp
.include ../spice/siemix_core.sp
.include ../spice/siemix.sp
