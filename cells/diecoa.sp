.subckt diecoa INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
Xcoa INP INN OUTP OUTN FBP FBN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS coa
Xfb FBP FBN INP INN VSS feedback
.ends diecoa
