.subckt bias IREF EN VCM AP AN ENB NB1 NB2 NB3 NB4 PB1 PB2 NBT VDD VSS
* enable
XMEP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; drives the pull-down gates of every block
XMEN ENB EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; long to cut leakage while EN is low
XMIP EN_LOCAL ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; late copy of EN, so NREF is released first
XMIN EN_LOCAL ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; late copy of EN

* reference input
XMSI IREF EN_LOCAL NREF VSS sg13_hv_nmos w=2u l=1u ng=1 ; opens the IREF path while EN is low
XMPR NREF ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; reference gate held low in power-down
XCK IREF VSS cap_cmim w=8.5u l=8.5u ; charged to VDD in power-down, lifts NREF at wake-up

* reference diode
* five self-cascode units share the 5 uA. Four of them are switched in only when the wake-up
* timer expires, so every line runs at five times its current while the receiving diodes charge.
XMRBA REF_MID_A NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit, sets the mirror ratio
XMRTA NREF NREF REF_MID_A VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, wide so the bottom sits in triode
XMRBB REF_MID_B NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTB REF_TOP_B NREF REF_MID_B VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMWB NREF BOOST_OFF REF_TOP_B VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; boost switch
XMRBC REF_MID_C NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTC REF_TOP_C NREF REF_MID_C VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMWC NREF BOOST_OFF REF_TOP_C VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; boost switch
XMRBD REF_MID_D NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTD REF_TOP_D NREF REF_MID_D VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMWD NREF BOOST_OFF REF_TOP_D VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; boost switch
XMRBE REF_MID_E NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit
XMRTE REF_TOP_E NREF REF_MID_E VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; 1 uA unit top
XMWE NREF BOOST_OFF REF_TOP_E VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; boost switch

* sinking lines
XMB1BA PB1_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB1 1 uA unit
XMB1TA PB1 NREF PB1_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB1BB PB1_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB1 1 uA unit
XMB1TB PB1 NREF PB1_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB2BA PB2_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB2 1 uA unit
XMB2TA PB2 NREF PB2_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMB2BB PB2_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; PB2 1 uA unit
XMB2TB PB2 NREF PB2_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top for compliance
XMFBA FEED_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit into the pmos diode
XMFTA PGATE NREF FEED_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, holds the ratio over VDD
XMFBB FEED_MID NREF VSS VSS sg13_hv_nmos w=1.31u l=3u ng=1 ; 1 uA unit into the pmos diode
XMFTB PGATE NREF FEED_MID VSS sg13_hv_nmos w=3.15u l=2u ng=1 ; self-cascode top, holds the ratio over VDD

* pmos diode
XMPDA PGATE PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; 1 uA unit, small gate area for wake-up
XMPDB PGATE PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; 1 uA unit
XMPU PGATE EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; pmos gates held high in power-down

* sourcing lines
XMN1A NB1 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB1 1 uA unit
XMN1B NB1 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB1 1 uA unit
XMN2A NB2 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB2 1 uA unit
XMN2B NB2 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB2 1 uA unit
XMN3A NB3 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB3 1 uA unit
XMN3B NB3 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB3 1 uA unit
XMN4A NB4 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB4 1 uA unit
XMN4B NB4 PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NB4 1 uA unit
XMNT NBT PGATE VDD VDD sg13_hv_pmos w=1.41u l=2u ng=1 ; NBT 1 uA unit

* wake-up timer
XMTP1 TIMER_IN ENB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; starts the timer
XMTN1 TIMER_IN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; resets the timer in power-down
XRT TIMER_IN TIMER_RC VSS rhigh w=0.5u l=80u ; about 240 kohm, boost lasts about 50 ns
XCT TIMER_RC VSS cap_cmim w=14u l=14u ; about 0.3 pF
XMTP2 TIMER_B TIMER_RC VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 ; long, limits the current on the slow edge
XMTN2 TIMER_B TIMER_RC VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; long, limits the current on the slow edge
XMTP3 BOOST_OFF TIMER_B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; boost switch driver
XMTN3 BOOST_OFF TIMER_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; boost switch driver

* node a precharge
XMAN AP ENB VCM VSS sg13_hv_nmos w=1u l=1u ng=1 ; transmission gate, conducts at VCM at every corner
XMAP AP EN VCM VDD sg13_hv_pmos w=2u l=1u ng=1 ; transmission gate
XMBN AN ENB VCM VSS sg13_hv_nmos w=1u l=1u ng=1 ; transmission gate
XMBP AN EN VCM VDD sg13_hv_pmos w=2u l=1u ng=1 ; transmission gate

* wire loads
XCW1 NB1 VSS cparasitic c=30f ; line to input_stage
XCW2 NB2 VSS cparasitic c=30f ; line to mirrors
XCW3 NB3 VSS cparasitic c=30f ; line to output_stage
XCW4 NB4 VSS cparasitic c=30f ; line to cmfb
XCW5 PB1 VSS cparasitic c=30f ; line to mirrors
XCW6 PB2 VSS cparasitic c=30f ; line to output_stage
XCW7 NBT VSS cparasitic c=30f ; line to trim_dac
XCW8 ENB VSS cparasitic c=50f ; runs to every block
.ends bias
