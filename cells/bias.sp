.subckt bias IREF EN VCM AP AN ENB NB1 NB3 NB4 NB5 PB1 PB2 PB3 VPC NBT VDD VSS
* enable
XMEP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; drives the pull-down gates of every block
XMEN ENB EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; long to cut leakage while EN is low
XMIP EN_LOCAL ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; late copy of EN, so NREF is released first
XMIN EN_LOCAL ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; late copy of EN

* reference input
XMSI IREF EN_LOCAL NREF VSS sg13_hv_nmos w=2u l=1u ng=1 ; opens the IREF path while EN is low
XMPR NREF ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; reference gate held low in power-down
XCK IREF VSS cap_cmim w=11u l=11u ; charged to VDD in power-down, lifts NREF at wake-up, scales with the gate on nref

* reference diode
XMRBA REF_MID_A NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit, sets the mirror ratio
XMRTA NREF NREF REF_MID_A VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, wide so the bottom sits in triode
XMRBB REF_MID_B NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTB NREF NREF REF_MID_B VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMRBC REF_MID_C NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTC NREF NREF REF_MID_C VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMRBD REF_MID_D NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTD NREF NREF REF_MID_D VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMRBE REF_MID_E NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTE NREF NREF REF_MID_E VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top

* sinking lines
* pb3 and vpc are sunk here rather than from a line of their own block, so that no line waits
* for another to land.
XMB1BA PB1_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB1 1 uA unit
XMB1TA PB1 NREF PB1_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB1BB PB1_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB1 1 uA unit
XMB1TB PB1 NREF PB1_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB2BA PB2_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB2 1 uA unit
XMB2TA PB2 NREF PB2_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB2BB PB2_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB2 1 uA unit
XMB2TB PB2 NREF PB2_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB3BA PB3_MID NREF VSS VSS sg13_hv_nmos w=1.33u l=3u ng=1 ; PB3 unit, 1.02 uA puts pbias at the level xm3 is sized for
XMB3TA PB3 NREF PB3_MID VSS sg13_hv_nmos w=3.21u l=2u ng=1 ; self-cascode top for compliance
XMB3BB PB3_MID NREF VSS VSS sg13_hv_nmos w=1.33u l=3u ng=1 ; PB3 unit, 1.02 uA puts pbias at the level xm3 is sized for
XMB3TB PB3 NREF PB3_MID VSS sg13_hv_nmos w=3.21u l=2u ng=1 ; self-cascode top for compliance
XMB3BC PB3_MID NREF VSS VSS sg13_hv_nmos w=1.33u l=3u ng=1 ; PB3 unit, 1.02 uA puts pbias at the level xm3 is sized for
XMB3TC PB3 NREF PB3_MID VSS sg13_hv_nmos w=3.21u l=2u ng=1 ; self-cascode top for compliance
XMB3BD PB3_MID NREF VSS VSS sg13_hv_nmos w=1.33u l=3u ng=1 ; PB3 unit, 1.02 uA puts pbias at the level xm3 is sized for
XMB3TD PB3 NREF PB3_MID VSS sg13_hv_nmos w=3.21u l=2u ng=1 ; self-cascode top for compliance
XMVBA VPC_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; VPC 1 uA unit
XMVTA VPC NREF VPC_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMVBB VPC_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; VPC 1 uA unit
XMVTB VPC NREF VPC_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMFBA FEED_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit into the pmos diode
XMFTA PGATE NREF FEED_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, holds the ratio over VDD
XMFBB FEED_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit into the pmos diode
XMFTB PGATE NREF FEED_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, holds the ratio over VDD

* pmos diode
XMPDA PGATE PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; 1 uA unit, small gate area for wake-up
XMPDB PGATE PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; 1 uA unit
XMPU PGATE EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; pmos gates held high in power-down

* pmos diode landing driver
* pgate feeds every sourcing line and every boost gate on that side, so it lands first. while the
* window is open it also drives six copies of its diode with their own 6 uA.
XMG8B BOOST8_MID BOOST8 VSS VSS sg13_hv_nmos w=7.83u l=3u ng=6 ; 6 uA, three times the diode, as the feed units
XMG8T PGATE_COPY BOOST8 BOOST8_MID VSS sg13_hv_nmos w=18.89u l=2u ng=6 ; self-cascode top
XMJ8 BOOST8 WAKE3 NREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; boost gate on nref in the window
XMO8 BOOST8 WAKE6 VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; boost off after it
XMC8A PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMC8B PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMC8C PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMC8D PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMC8E PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMC8F PGATE_COPY PGATE_COPY VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; copy of the diode unit
XMK8 PGATE WAKE2 PGATE_COPY VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; diode switch
XMP8 PGATE_COPY WAKE5 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; copies held off after the window
XMP8M BOOST8_MID WAKE6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; self-cascode middle held low

* sourcing lines
XMN1A NB1 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB1 1 uA unit
XMN1B NB1 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB1 1 uA unit
XMN3A NB3 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB3 1 uA unit
XMN3B NB3 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB3 1 uA unit
XMN4A NB4 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB4 1 uA unit
XMN4B NB4 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB4 1 uA unit
XMN5 NB5 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB5 1 uA unit
XMNT NBT PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NBT 1 uA unit

* wake-up timer
* each stage is one inverter later than the one before. A boost gate leaves its mirror with the line
* switches and is pulled off three stages later, so a line never sees its copies without their
* current and the mirror gates never see a boost drain move.
XMTP1 TIMER_IN ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; starts the timer
XMTN1 TIMER_IN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; resets the timer in power-down
XRT TIMER_IN TIMER_RC VSS rppd w=0.5u l=960u ; about 490 kohm, rppd for a window that holds over corners
XCT TIMER_RC VSS cap_cmim w=21u l=21u ; about 0.7 pF, window about 200 ns
XMTP2 WAKE1 TIMER_RC VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 ; long, limits the current on the slow edge
XMTN2 WAKE1 TIMER_RC VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; long, limits the current on the slow edge
XMTP3 WAKE2 WAKE1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter
XMTN3 WAKE2 WAKE1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; inverter
XMTP4 WAKE3 WAKE2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter
XMTN4 WAKE3 WAKE2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; inverter
XMTP5 WAKE4 WAKE3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter
XMTN5 WAKE4 WAKE3 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; inverter
XMTP6 WAKE5 WAKE4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter
XMTN6 WAKE5 WAKE4 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; inverter
XMTP7 WAKE6 WAKE5 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter
XMTN7 WAKE6 WAKE5 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; inverter

* mirror gate dummies
* each takes back the charge that the boost gate switches leave on its mirror gate at the end of the
* window, one stage later, which would otherwise move every line by about 10 mV
XMJP PGATE WAKE3 PGATE VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; dummy for xmj1, xmj3, xmj5 and xmj7
XMJN NREF WAKE4 NREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; dummy for xmj6 and xmj8

* landing drivers
* a degenerated receiving diode is slow (50 to 75 ns at slow_cold), and a boost into it alone
* overshoots to its level at the boosted current. While the window is open each of these lines also
* drives copies of its receiving diode with the copies' own current, so it charges with five to seven
* times its own current and settles at its own level. The copies follow the receiving diodes of input_stage (XMB,
* XRB, XMBT, XRBT) and output_stage (XMND, XRND, XMPD, XRPD) and must change with them.
XMG1 NB1_COPY BOOST1 VDD VDD sg13_hv_pmos w=7.44u l=1u ng=6 ; 12 uA, six times NB1, short for a light pgate
XMJ1 BOOST1 WAKE2 PGATE VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; boost gate on pgate in the window
XMO1 BOOST1 WAKE5 VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; boost off after it, weak so pgate never sees a short
XMC1A NB1_COPY NB1_COPY COPY1A VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy of the input stage diode
XRC1A COPY1A VSS VSS rppd w=0.5u l=288.46u ; 150 kohm, as the input stage
XMC1B NB1_COPY NB1_COPY COPY1B VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy
XRC1B COPY1B VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMC1C NB1_COPY NB1_COPY COPY1C VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy
XRC1C COPY1C VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMC1D NB1_COPY NB1_COPY COPY1D VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy
XRC1D COPY1D VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMC1E NB1_COPY NB1_COPY COPY1E VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy
XRC1E COPY1E VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMC1F NB1_COPY NB1_COPY COPY1F VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; copy
XRC1F COPY1F VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMK1 NB1 WAKE1 NB1_COPY VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; line switch, small for little charge

XMG3 NB3_COPY BOOST3 VDD VDD sg13_hv_pmos w=4.96u l=1u ng=4 ; 8 uA, four times NB3
XMJ3 BOOST3 WAKE2 PGATE VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; boost gate on pgate in the window
XMO3 BOOST3 WAKE5 VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; boost off after it, weak so pgate never sees a short
XMC3A NB3_COPY NB3_COPY COPY3A VSS sg13_hv_nmos w=5.06u l=1u ng=1 ; copy of the output stage diode
XRC3A COPY3A VSS VSS rppd w=0.5u l=288u ; 150 kohm, as the output stage
XMC3B NB3_COPY NB3_COPY COPY3B VSS sg13_hv_nmos w=5.06u l=1u ng=1 ; copy
XRC3B COPY3B VSS VSS rppd w=0.5u l=288u ; 150 kohm
XMC3C NB3_COPY NB3_COPY COPY3C VSS sg13_hv_nmos w=5.06u l=1u ng=1 ; copy
XRC3C COPY3C VSS VSS rppd w=0.5u l=288u ; 150 kohm
XMC3D NB3_COPY NB3_COPY COPY3D VSS sg13_hv_nmos w=5.06u l=1u ng=1 ; copy
XRC3D COPY3D VSS VSS rppd w=0.5u l=288u ; 150 kohm
XMK3 NB3 WAKE1 NB3_COPY VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; line switch

XMG6B BOOST6_MID BOOST6 VSS VSS sg13_hv_nmos w=7.83u l=3u ng=6 ; 6 uA, three times PB2, as the line units
XMG6T PB2_COPY BOOST6 BOOST6_MID VSS sg13_hv_nmos w=18.89u l=2u ng=6 ; self-cascode top
XMJ6 BOOST6 WAKE3 NREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; boost gate on nref in the window
XMO6 BOOST6 WAKE6 VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; boost off after it, weak so nref never sees a short
XMC6A PB2_COPY PB2_COPY COPY6A VDD sg13_hv_pmos w=4.52u l=1u ng=1 ; copy of the output stage diode
XRC6A VDD COPY6A VSS rppd w=0.5u l=240u ; 125 kohm, as the output stage
XMC6B PB2_COPY PB2_COPY COPY6B VDD sg13_hv_pmos w=4.52u l=1u ng=1 ; copy
XRC6B VDD COPY6B VSS rppd w=0.5u l=240u ; 125 kohm
XMC6C PB2_COPY PB2_COPY COPY6C VDD sg13_hv_pmos w=4.52u l=1u ng=1 ; copy
XRC6C VDD COPY6C VSS rppd w=0.5u l=240u ; 125 kohm
XMK6 PB2 WAKE2 PB2_COPY VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; line switch
XMP6 PB2_COPY WAKE5 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; copies held off after the window
XMP6M BOOST6_MID WAKE6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; self-cascode middle held low

XMG5 NB5_COPY BOOST5 VDD VDD sg13_hv_pmos w=2.48u l=1u ng=2 ; 4 uA, four times NB5
XMJ5 BOOST5 WAKE2 PGATE VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; boost gate on pgate in the window
XMO5 BOOST5 WAKE5 VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; boost off after it, weak so pgate never sees a short
XMC5A NB5_COPY NB5_COPY COPY5A VSS sg13_hv_nmos w=0.84u l=2u ng=1 ; copy of the input stage tail diode
XRC5A COPY5A VSS VSS rppd w=0.5u l=576.92u ; 300 kohm, as the input stage
XMC5B NB5_COPY NB5_COPY COPY5B VSS sg13_hv_nmos w=0.84u l=2u ng=1 ; copy of the input stage tail diode
XRC5B COPY5B VSS VSS rppd w=0.5u l=576.92u ; 300 kohm, as the input stage
XMC5C NB5_COPY NB5_COPY COPY5C VSS sg13_hv_nmos w=0.84u l=2u ng=1 ; copy of the input stage tail diode
XRC5C COPY5C VSS VSS rppd w=0.5u l=576.92u ; 300 kohm, as the input stage
XMC5D NB5_COPY NB5_COPY COPY5D VSS sg13_hv_nmos w=0.84u l=2u ng=1 ; copy of the input stage tail diode
XRC5D COPY5D VSS VSS rppd w=0.5u l=576.92u ; 300 kohm, as the input stage
XMK5 NB5 WAKE1 NB5_COPY VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; line switch

* the trim dac's units sit on nbt, 1.1 pF of gate behind a 1 uA diode of long units
XMG7 NBT_COPY BOOST7 VDD VDD sg13_hv_pmos w=14.89u l=1u ng=12 ; 24 uA, twenty-four times NBT
XMJ7 BOOST7 WAKE2 PGATE VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; boost gate on pgate in the window
XMO7 BOOST7 WAKE5 VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; boost off after it, weak so pgate never sees a short
XMC7 NBT_COPY NBT_COPY VSS VSS sg13_hv_nmos w=291.12u l=1u ng=60 ; short copy of the dac diode at 24 uA, within 5 mV over corners
XMK7 NBT WAKE1 NBT_COPY VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; line switch

* node a precharge
XMAN AP ENB VCM VSS sg13_hv_nmos w=1u l=1u ng=1 ; transmission gate, conducts at VCM at every corner
XMAP AP EN VCM VDD sg13_hv_pmos w=2u l=1u ng=1 ; transmission gate
XMBN AN ENB VCM VSS sg13_hv_nmos w=1u l=1u ng=1 ; transmission gate
XMBP AN EN VCM VDD sg13_hv_pmos w=2u l=1u ng=1 ; transmission gate

* wire loads
XCW1 NB1 VSS cparasitic c=30f ; line to input_stage
XCW3 NB3 VSS cparasitic c=30f ; line to output_stage
XCW4 NB4 VSS cparasitic c=30f ; line to cmfb
XCW5 PB1 VSS cparasitic c=30f ; line to mirrors
XCW6 PB2 VSS cparasitic c=30f ; line to output_stage
XCW7 NBT VSS cparasitic c=30f ; line to trim_dac
XCW9 NB5 VSS cparasitic c=30f ; line to input_stage
XCW10 PB3 VSS cparasitic c=30f ; line to input_stage
XCW11 VPC VSS cparasitic c=30f ; line to mirrors
XCW8 ENB VSS cparasitic c=50f ; runs to every block
.ends bias
