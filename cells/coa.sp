.subckt coa INP INN OUTP OUTN FBP FBN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
Xbias IREF EN VCM AP AN ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDD VSS bias
Xin INP INN XP XN VCM NB1 PB3 NB5 EN ENB VDD VSS input_stage
Xmir XP XN AP AN ACM PB1 VPC EN ENB VDD VSS mirrors
Xout AP AN OUTP OUTN FBP FBN OCM PB2 NB3 EN ENB VDD VSS output_stage
Xcm OUTP OUTN AP AN VCM OCM ACM NB4 EN ENB VDD VSS cmfb
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INP INN NBT EN ENB VDD VSS trim_dac
Xroutes XP XN AP AN FBP FBN OUTP OUTN INP INN NB1 PB3 NB5 PB1 VPC PB2 NB3 OCM NBT VSS routes
.ends coa

* Estimated routes between blocks. Extraction covers the inside of a drawn
* block only, so the wires that join blocks stand here until the macro is
* assembled; each figure is the sum of the two ends' former estimates.
* The common-mode loop bench, which opens the amplifier, places them too.
.subckt routes XP XN AP AN FBP FBN OUTP OUTN INP INN NB1 PB3 NB5 PB1 VPC PB2 NB3 OCM NBT VSS
XCW1 XP VSS cparasitic c=50f ; input stage 20f + mirrors 30f
XCW2 XN VSS cparasitic c=50f ; input stage 20f + mirrors 30f
XCW3 AP VSS cparasitic c=40f ; node a to the output stage and cmfb
XCW4 AN VSS cparasitic c=40f ; node a to the output stage and cmfb
XCW5 FBP VSS cparasitic c=30f ; output stage to the feedback network
XCW6 FBN VSS cparasitic c=30f ; output stage to the feedback network
XCW7 OUTP VSS cparasitic c=30f ; output route to the pin
XCW8 OUTN VSS cparasitic c=30f ; output route to the pin
XCW9 INP VSS cparasitic c=80f ; input stage 50f + trim dac 30f
XCW10 INN VSS cparasitic c=80f ; input stage 50f + trim dac 30f
XCW11 NB1 VSS cparasitic c=20f ; bias line into the input stage
XCW12 PB3 VSS cparasitic c=20f ; bias line into the input stage
XCW13 NB5 VSS cparasitic c=20f ; bias line into the input stage
XCW14 PB1 VSS cparasitic c=20f ; bias line into the mirrors
XCW15 VPC VSS cparasitic c=20f ; cascode gate line into the mirrors
XCW16 PB2 VSS cparasitic c=20f ; bias line into the output stage
XCW17 NB3 VSS cparasitic c=20f ; bias line into the output stage
XCW18 OCM VSS cparasitic c=20f ; cmfb to the output stage
XCW19 NBT VSS cparasitic c=50f ; diode line from the bias block to the trim dac array
.ends routes
