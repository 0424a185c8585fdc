.subckt coa INP INN OUTP OUTN FBP FBN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
Xbias IREF EN VCM AP AN ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDD VSS bias
Xin INP INN XP XN VCM NB1 PB3 NB5 EN ENB VDD VSS input_stage
Xmir XP XN AP AN ACM PB1 VPC EN ENB VDD VSS mirrors
Xout AP AN OUTP OUTN FBP FBN OCM PB2 NB3 EN ENB VDD VSS output_stage
Xcm OUTP OUTN AP AN VCM OCM ACM NB4 EN ENB VDD VSS cmfb
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INP INN NBT EN ENB VDD VSS trim_dac
.ends coa
