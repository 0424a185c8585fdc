.subckt output_stage AP AN OUTP OUTN FBP FBN OCM PB2 NB3 EN ENB VDD VSS
* top sources
* each source is 10.5 line diodes wide on one 10.5th of the diode's resistor.
XRPD VDD SPD VSS rppd w=0.5u l=240u ; replica degeneration, 125 kohm
XMPD PB2 PB2 SPD VDD sg13_hv_pmos w=4.52u l=1u ng=1 ; line diode, 2 uA at gm/ID 10
XRT1 VDD ST1 VSS rppd w=2u l=91.4u ; degeneration, 0.25 V at 21 uA, wide for matching
XRT2 VDD ST2 VSS rppd w=2u l=91.4u ; degeneration
XMT1 TP PB2 ST1 VDD sg13_hv_pmos w=47.45u l=1u ng=4 ; fixed 21 uA of fcs_p
XMT2 TN PB2 ST2 VDD sg13_hv_pmos w=47.45u l=1u ng=4 ; fixed 21 uA of fcs_n
XMO1 TP OCM VDD VDD sg13_hv_pmos w=10.94u l=2u ng=2 ; 4 uA under the output common-mode loop
XMO2 TN OCM VDD VDD sg13_hv_pmos w=10.94u l=2u ng=2 ; 4 uA under the output common-mode loop

* fcs_p inverters
* each inverter pmos pair sits in its own well on the top node, which keeps the top source
* saturated at 3.0 V and -20 C.
* the nmos halves have two fingers, so that each inverter pair can be drawn in common centroid.
XMIP1 OUTP AN TP TP sg13_hv_pmos w=7.73u l=0.5u ng=2 ; 12.5 uA at gm/ID 8, drives outp
XMIN1 OUTP AN BP VSS sg13_hv_nmos w=2.77u l=0.5u ng=2 ; 12.5 uA at gm/ID 9.6, drives outp
XMIP2 FBP AP TP TP sg13_hv_pmos w=7.73u l=0.5u ng=2 ; drives fbp
XMIN2 FBP AP BP VSS sg13_hv_nmos w=2.77u l=0.5u ng=2 ; drives fbp

* fcs_n inverters
XMIP3 OUTN AP TN TN sg13_hv_pmos w=7.73u l=0.5u ng=2 ; drives outn
XMIN3 OUTN AP BN VSS sg13_hv_nmos w=2.77u l=0.5u ng=2 ; drives outn
XMIP4 FBN AN TN TN sg13_hv_pmos w=7.73u l=0.5u ng=2 ; drives fbn
XMIN4 FBN AN BN VSS sg13_hv_nmos w=2.77u l=0.5u ng=2 ; drives fbn

* bottom sinks
XRND SND VSS VSS rppd w=0.5u l=288u ; replica degeneration, 150 kohm
XMND NB3 NB3 SND VSS sg13_hv_nmos w=5.06u l=1u ng=1 ; line diode, one 12.5th of a sink
XRB1 SB1 VSS VSS rppd w=2u l=92.3u ; degeneration, 0.3 V at 25 uA
XRB2 SB2 VSS VSS rppd w=2u l=92.3u ; degeneration
XMB1 BP NB3 SB1 VSS sg13_hv_nmos w=63.21u l=1u ng=6 ; 25 uA of fcs_p at gm/ID 16, low vdsat
XMB2 BN NB3 SB2 VSS sg13_hv_nmos w=63.21u l=1u ng=6 ; 25 uA of fcs_n

* power-down
XMXP1 PB2 EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; top sources off
XMXP2 OCM EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; ocm sources off
XMXN1 NB3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bottom sinks off

.ends output_stage
