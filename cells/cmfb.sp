.subckt cmfb OUTP OUTN AP AN VCM OCM ACM NB4 EN ENB VDD VSS
* bias
XMNB NB4 NB4 VSS VSS sg13_hv_nmos w=3.01u l=2u ng=1 ; 2 uA diode on the line
XMNS NB4 ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; line gate held low in power-down
XMFD PBIAS NB4 VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 ; 1 uA into the pmos diode
XMPB PBIAS PBIAS VDD VDD sg13_hv_pmos w=1.3u l=1u ng=1 ; 1 uA diode, small for wake-up
XMPS PBIAS EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; pmos gates held high in power-down

* output common-mode sense
XRP OUTP SENSE VSS rhigh w=0.5u l=154u ; 500 kohm averaging arm
XRN OUTN SENSE VSS rhigh w=0.5u l=154u ; 500 kohm averaging arm

* output common-mode amplifier
XMOT OTA_TAIL NB4 VSS VSS sg13_hv_nmos w=3.01u l=2u ng=1 ; 2 uA tail, sets the slew rate on OCM
XMI1 OTA_MIRROR SENSE OTA_TAIL VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; 1 uA input, sense on the diode side
XMI2 OCM VCM OTA_TAIL VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; 1 uA input
XML1 OTA_MIRROR OTA_MIRROR VDD VDD sg13_hv_pmos w=2.73u l=2u ng=1 ; 1 uA load diode, near the level of OCM
XML2 OCM OTA_MIRROR VDD VDD sg13_hv_pmos w=2.73u l=2u ng=1 ; 1 uA load
XMOP OCM EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; OCM high in power-down turns the top sources off

* node a common-mode amplifier
* both pairs feed a current into the ACM diode, so the loop keeps a single integrator (the node A
* capacitance) and the amplifier adds no low pole of its own.
XMTA TAIL_A PBIAS VDD VDD sg13_hv_pmos w=4.53u l=1u ng=1 ; 3.5 uA tail
XMTB TAIL_B PBIAS VDD VDD sg13_hv_pmos w=4.53u l=1u ng=1 ; 3.5 uA tail
XMA1 DDA_MIRROR AP TAIL_A TAIL_A sg13_hv_pmos w=25.81u l=1u ng=1 ; 1.75 uA input, own well for headroom
XMA2 ACM VCM TAIL_A TAIL_A sg13_hv_pmos w=25.81u l=1u ng=1 ; 1.75 uA input
XMB1 DDA_MIRROR AN TAIL_B TAIL_B sg13_hv_pmos w=25.81u l=1u ng=1 ; 1.75 uA input
XMB2 ACM VCM TAIL_B TAIL_B sg13_hv_pmos w=25.81u l=1u ng=1 ; 1.75 uA input
XMM1 DDA_MIRROR DDA_MIRROR VSS VSS sg13_hv_nmos w=5.27u l=2u ng=1 ; 3.5 uA diode
XMM2 ACM DDA_MIRROR VSS VSS sg13_hv_nmos w=5.27u l=2u ng=1 ; 3.5 uA, subtracts the AP and AN side
XMAD ACM ACM VSS VSS sg13_hv_nmos w=0.7u l=10u ng=1 ; 0.5 uA diode, half of each correction sink in mirrors
XMAO ACM PBIAS VDD VDD sg13_hv_pmos w=0.65u l=1u ng=1 ; 0.5 uA, sets ACM at balance
XMAS ACM ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; correction sinks off in power-down

* wire loads
XCW1 OUTP VSS cparasitic c=20f ; from output_stage
XCW2 OUTN VSS cparasitic c=20f ; from output_stage
XCW3 AP VSS cparasitic c=20f ; node a
XCW4 AN VSS cparasitic c=20f ; node a
XCW5 OCM VSS cparasitic c=30f ; to output_stage
XCW6 ACM VSS cparasitic c=30f ; to mirrors
.ends cmfb
