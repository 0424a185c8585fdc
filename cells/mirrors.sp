.subckt mirrors XP XN AP AN ACM PB1 VPC EN ENB VDD VSS
* xp mirror
* the rppd degeneration sets the matching at dc, and the cmim across it lifts the mirror's
* transconductance above about 2 MHz, where the loop crosses, so the mirror poles move out.
XRP1A VDD SP1A VSS rppd w=2u l=480u ; degeneration, about 0.3 V at 5 uA, wide for matching
XRP1B VDD SP1B VSS rppd w=2u l=480u ; degeneration
XRP1C VDD SP1C VSS rppd w=2u l=480u ; degeneration
XRP1D VDD SP1D VSS rppd w=2u l=480u ; degeneration
XCS1A VDD SP1A cap_cmim w=30u l=30u ; 1.4 pF, zero near 2 MHz with the degeneration
XCS1B VDD SP1B cap_cmim w=30u l=30u ; bypass
XCS1C VDD SP1C cap_cmim w=30u l=30u ; bypass
XCS1D VDD SP1D cap_cmim w=30u l=30u ; bypass
XMP1A DP1A XP SP1A SP1A sg13_hv_pmos w=29.49u l=1u ng=4 ; input unit, 5 uA at gm/ID 14, well on its source so xp sits high
XMP1B DP1B XP SP1B SP1B sg13_hv_pmos w=29.49u l=1u ng=4 ; input unit
XMP1C DP1C XP SP1C SP1C sg13_hv_pmos w=29.49u l=1u ng=4 ; half copy into an
XMP1D DP1D XP SP1D SP1D sg13_hv_pmos w=29.49u l=1u ng=4 ; half copy into the yp mirror
XMC1A XP VPC DP1A VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; input cascode
XMC1B XP VPC DP1B VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; input cascode
XMC1C AN VPC DP1C VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; output cascode, sets ra
XMC1D YP VPC DP1D VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; output cascode

* xn mirror
XRP2A VDD SP2A VSS rppd w=2u l=480u ; degeneration
XRP2B VDD SP2B VSS rppd w=2u l=480u ; degeneration
XRP2C VDD SP2C VSS rppd w=2u l=480u ; degeneration
XRP2D VDD SP2D VSS rppd w=2u l=480u ; degeneration
XCS2A VDD SP2A cap_cmim w=30u l=30u ; bypass
XCS2B VDD SP2B cap_cmim w=30u l=30u ; bypass
XCS2C VDD SP2C cap_cmim w=30u l=30u ; bypass
XCS2D VDD SP2D cap_cmim w=30u l=30u ; bypass
XMP2A DP2A XN SP2A SP2A sg13_hv_pmos w=29.49u l=1u ng=4 ; input unit
XMP2B DP2B XN SP2B SP2B sg13_hv_pmos w=29.49u l=1u ng=4 ; input unit
XMP2C DP2C XN SP2C SP2C sg13_hv_pmos w=29.49u l=1u ng=4 ; half copy into ap
XMP2D DP2D XN SP2D SP2D sg13_hv_pmos w=29.49u l=1u ng=4 ; half copy into the yn mirror
XMC2A XN VPC DP2A VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; input cascode
XMC2B XN VPC DP2B VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; input cascode
XMC2C AP VPC DP2C VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; output cascode, sets ra
XMC2D YN VPC DP2D VDD sg13_hv_pmos w=5.43u l=0.5u ng=1 ; output cascode

* nmos mirrors
XRN1A SN1A VSS VSS rppd w=2u l=760u ; degeneration, about 0.5 V at 5 uA, wide for matching
XRN1B SN1B VSS VSS rppd w=2u l=760u ; degeneration
XCT1A SN1A VSS cap_cmim w=30u l=30u ; 1.4 pF, zero near 1 MHz with the degeneration
XCT1B SN1B VSS cap_cmim w=30u l=30u ; bypass
XMN1A DN1A YP SN1A VSS sg13_hv_nmos w=12.64u l=1u ng=2 ; input unit, 5 uA at gm/ID 16
XMN1B DN1B YP SN1B VSS sg13_hv_nmos w=12.64u l=1u ng=2 ; copy out of ap
XMK1A YP VNC DN1A VSS sg13_hv_nmos w=1.23u l=0.5u ng=1 ; input cascode
XMK1B AP VNC DN1B VSS sg13_hv_nmos w=1.23u l=0.5u ng=1 ; output cascode, sets ra
XRN2A SN2A VSS VSS rppd w=2u l=760u ; degeneration
XRN2B SN2B VSS VSS rppd w=2u l=760u ; degeneration
XCT2A SN2A VSS cap_cmim w=30u l=30u ; bypass
XCT2B SN2B VSS cap_cmim w=30u l=30u ; bypass
XMN2A DN2A YN SN2A VSS sg13_hv_nmos w=12.64u l=1u ng=2 ; input unit
XMN2B DN2B YN SN2B VSS sg13_hv_nmos w=12.64u l=1u ng=2 ; copy out of an
XMK2A YN VNC DN2A VSS sg13_hv_nmos w=1.23u l=0.5u ng=1 ; input cascode
XMK2B AN VNC DN2B VSS sg13_hv_nmos w=1.23u l=0.5u ng=1 ; output cascode, sets ra

* node a common-mode correction
XMA1 DA1 ACM VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1 ; 1 uA at gm/ID 5, long for matching
XMA2 DA2 ACM VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1 ; 1 uA correction sink
XML1 AP VNC DA1 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ; cascode, keeps ra high
XML2 AN VNC DA2 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 ; cascode
XMF1 DF1 PB1 VDD VDD sg13_hv_pmos w=1.96u l=4u ng=1 ; 1 uA that balances xma1
XMF2 DF2 PB1 VDD VDD sg13_hv_pmos w=1.96u l=4u ng=1 ; 1 uA that balances xma2
XMG1 AP VPC DF1 VDD sg13_hv_pmos w=1.09u l=0.5u ng=1 ; cascode
XMG2 AN VPC DF2 VDD sg13_hv_pmos w=1.09u l=0.5u ng=1 ; cascode

* cascode bias
XMR1 PB1 PB1 VDD VDD sg13_hv_pmos w=1.96u l=4u ng=1 ; line diode unit, matches xmf
XMR2 PB1 PB1 VDD VDD sg13_hv_pmos w=1.96u l=4u ng=1 ; line diode unit
XMR3 VNC PB1 VDD VDD sg13_hv_pmos w=1.96u l=4u ng=1 ; 1 uA into the vnc stack
XMSN1 VNC VNC SNC VSS sg13_hv_nmos w=0.41u l=2u ng=1 ; two diodes cover vgs, degeneration and vdsat
XMSN2 SNC SNC VSS VSS sg13_hv_nmos w=0.41u l=2u ng=1 ; lower diode of the vnc stack
XMSP1 SPC SPC VDD VDD sg13_hv_pmos w=8.86u l=1u ng=2 ; upper diode of the vpc stack, 2 uA sunk by the bias block
XMSP2 VPC VPC SPC VDD sg13_hv_pmos w=8.86u l=1u ng=2 ; two diodes cover vsg, degeneration and vdsat, gm/ID 12.75 keeps vpc at its level

* power-down
XMXP1 PB1 EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; pb1 high
XMXP2 VPC EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; pmos cascodes off
XMXP3 XP EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; xp mirror off
XMXP4 XN EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; xn mirror off
XMXN2 VNC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; nmos cascodes off
XMXN3 YP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; yp mirror off
XMXN4 YN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; yn mirror off

* node a capacitors
XCA1 AP VSS cap_cmim w=63.2u l=63.2u ; 6 pF, 12 pF a node holds 55 deg of phase margin at fast_hot
XCA2 AP VSS cap_cmim w=63.2u l=63.2u ; 6 pF
XCA3 AN VSS cap_cmim w=63.2u l=63.2u ; 6 pF
XCA4 AN VSS cap_cmim w=63.2u l=63.2u ; 6 pF

* node a clamp
* the a nodes run 1.4 v apart when the output clips, and slewing back from there kept the output
* clipped for 6 us after an overload. nmos in the substrate keep every junction reverse biased,
* where a pmos in a well on its own source forward biases its drain into the well.
XMQ1 AP AP AN VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; conducts once ap leads an by about 1 v
XMQ2 AN AN AP VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; the other direction

.ends mirrors
