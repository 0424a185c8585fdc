.subckt input_stage INP INN XP XN VCM NB1 EN ENB VDD VSS
* bias line
XMB NB1 NB1 DIODESRC VSS sg13_hv_nmos w=1.71u l=4u ng=1 ; 2 uA diode, same density as the sinks
XRB DIODESRC VSS VSS rppd w=0.5u l=288.46u ; 150 kohm, 0.3 V like every copy
XMBD NB1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; power-down pull-down
XMBL PBIAS NB1 LEGSRC VSS sg13_hv_nmos w=1.71u l=4u ng=1 ; 2 uA into the pmos diode
XRBL LEGSRC VSS VSS rppd w=0.5u l=288.46u ; 150 kohm
XMBP PBIAS PBIAS PDIODESRC VDD sg13_hv_pmos w=5.47u l=2u ng=1 ; 2 uA pmos diode
XRBP VDD PDIODESRC VSS rppd w=0.5u l=288.46u ; 150 kohm
XMBU PBIAS EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; power-down pull-up
XCWB NB1 VSS cparasitic c=20f

* input sinks
XM1P INP NB1 SINKSRCP VSS sg13_hv_nmos w=13.66u l=4u ng=2 ; 16 uA, long and degenerated for matching
XM1N INN NB1 SINKSRCN VSS sg13_hv_nmos w=13.66u l=4u ng=2 ; matches XM1P
XR1P SINKSRCP VSS VSS rppd w=2u l=144.23u ; 18.75 kohm
XR1N SINKSRCN VSS VSS rppd w=2u l=144.23u ; matches XR1P

* common-gate devices
XM2P XP GATEP INP VSS sg13_hv_nmos w=44.03u l=0.45u ng=4 ; 16 uA in weak inversion for gm
XM2N XN GATEN INN VSS sg13_hv_nmos w=44.03u l=0.45u ng=4 ; matches XM2P

* extra current into xp and xn
* the common-gate devices carry 16 uA for their gm, and these sources supply the 6 uA above the
* 10 uA that the mirrors take
XM3P XP PBIAS EXTSRCP VDD sg13_hv_pmos w=16.4u l=2u ng=2 ; 6 uA, degenerated for matching
XM3N XN PBIAS EXTSRCN VDD sg13_hv_pmos w=16.4u l=2u ng=2 ; matches XM3P
XR3P VDD EXTSRCP VSS rppd w=0.5u l=96.15u ; 50 kohm
XR3N VDD EXTSRCN VSS rppd w=0.5u l=96.15u ; matches XR3P

* regulation amplifiers
XMTP TAILP NB1 TAILSRCP VSS sg13_hv_nmos w=1.62u l=2u ng=1 ; 4 uA tail, short to keep the line light
XMTN TAILN NB1 TAILSRCN VSS sg13_hv_nmos w=1.62u l=2u ng=1 ; as XMTP
XRTP TAILSRCP VSS VSS rppd w=0.5u l=144.23u ; 75 kohm
XRTN TAILSRCN VSS VSS rppd w=0.5u l=144.23u ; as XRTP
XMA1P GATEP INP TAILP VSS sg13_hv_nmos w=11.23u l=1u ng=2 ; 2 uA, larger adds gate feedthrough
XMA2P MIRRORP VCM TAILP VSS sg13_hv_nmos w=11.23u l=1u ng=2 ; matches XMA1P
XMA1N GATEN INN TAILN VSS sg13_hv_nmos w=11.23u l=1u ng=2 ; as XMA1P
XMA2N MIRRORN VCM TAILN VSS sg13_hv_nmos w=11.23u l=1u ng=2 ; matches XMA1N
XMA3P MIRRORP MIRRORP SUPPLYP VDD sg13_hv_pmos w=1.94u l=0.45u ng=1 ; short, keeps the mirror pole far out
XMA4P GATEP MIRRORP SUPPLYP VDD sg13_hv_pmos w=1.94u l=0.45u ng=1 ; matches XMA3P
XMA3N MIRRORN MIRRORN SUPPLYN VDD sg13_hv_pmos w=1.94u l=0.45u ng=1 ; as XMA3P
XMA4N GATEN MIRRORN SUPPLYN VDD sg13_hv_pmos w=1.94u l=0.45u ng=1 ; matches XMA3N

* flat high-frequency gain
* a triode pmos sets the gain with the hold capacitor and is also the power-down switch. its
* resistance rises with temperature as the pair's gm falls, so the gain stays near 4 at every
* corner. the gain must stay below about 5 to keep 45 deg at any input capacitance.
* the hold capacitor puts the amplifier's zero near 0.2 MHz. with the zero near 2 MHz the input
* turned inductive and rang with the photodiode near 4 MHz, inside the main loop's crossover.
XRZP GATEP ENB HOLDP VDD sg13_hv_pmos w=0.6u l=4u ng=1 ; about 110 kohm in triode
XRZN GATEN ENB HOLDN VDD sg13_hv_pmos w=0.6u l=4u ng=1 ; as XRZP
XCZP HOLDP VSS cap_cmim w=70u l=70u ; 7.4 pF, zero near 0.2 MHz
XCZN HOLDN VSS cap_cmim w=70u l=70u ; as XCZP
XCGP GATEP VSS cap_cmim w=5.77u l=5.77u ; 50 fF, dilutes the feedthrough of the common-gate cgs
XCGN GATEN VSS cap_cmim w=5.77u l=5.77u ; as XCGP

* power-down
* the pair would feed a grounded gate from its own mirror, so the mirror supply opens as well.
* the hold nodes rest at vdd and lift the gates by charge sharing at wake-up.
XMSP SUPPLYP ENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; mirror supply switch
XMSN SUPPLYN ENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; mirror supply switch
XMGP GATEP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; turns the common-gate device off
XMGN GATEN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; turns the common-gate device off
XMHP HOLDP EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; hold precharge
XMHN HOLDN EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; hold precharge
* inputs held at vcm, so that the photodiode's charge is ready at wake-up
XMQP INP ENB VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; input hold, nmos half
XMRP INP EN VCM VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; input hold, pmos half
XMQN INN ENB VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; as XMQP
XMRN INN EN VCM VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; as XMRP

* wire loads
XCWP INP VSS cparasitic c=50f
XCWN INN VSS cparasitic c=50f
XCWXP XP VSS cparasitic c=20f
XCWXN XN VSS cparasitic c=20f
.ends input_stage
