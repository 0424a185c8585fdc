.subckt input_stage INP INN XP XN VCM NB1 PBIAS NTAIL EN ENB VDD VSS
* sink line
* nb1 carries only the sink diode and the sinks. pbias and ntail are fed by the bias block on
* their own lines, so that no line of this block waits for another to land.
XMB NB1 NB1 DIODESRC VSS sg13_hv_nmos w=1.71u l=4u ng=2 ; 2 uA diode, one finger a microampere like the sinks
XRB DIODESRC VSS VSS rppd w=0.5u l=288.46u ; 150 kohm, 0.3 V like every copy
XMBD NB1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; power-down pull-down

* pmos line
XMBP PBIAS PBIAS PDIODESRC VDD sg13_hv_pmos w=3.79u l=2u ng=4 ; 4 uA diode, finger as xm3
XRBP VDD PDIODESRC VSS rppd w=0.5u l=144.23u ; 75 kohm
XMBU PBIAS EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; power-down pull-up

* tail line
XMBT NTAIL NTAIL TDIODESRC VSS sg13_hv_nmos w=0.84u l=2u ng=1 ; 1 uA diode, same length and finger as the tails
XRBT TDIODESRC VSS VSS rppd w=0.5u l=576.92u ; 300 kohm
XMBE NTAIL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; power-down pull-down

* input sinks
XM1P INP NB1 SINKSRCP VSS sg13_hv_nmos w=17.08u l=4u ng=20 ; 20 uA, long and degenerated for matching
XM1N INN NB1 SINKSRCN VSS sg13_hv_nmos w=17.08u l=4u ng=20 ; matches XM1P
XR1P SINKSRCP VSS VSS rppd w=2u l=115.38u ; 15 kohm
XR1N SINKSRCN VSS VSS rppd w=2u l=115.38u ; matches XR1P

* common-gate devices
XM2P XP GATEP INP VSS sg13_hv_nmos w=12.65u l=0.45u ng=4 ; 20 uA at gm/ID 15, small cgs feeds less through
XM2N XN GATEN INN VSS sg13_hv_nmos w=12.65u l=0.45u ng=4 ; matches XM2P

* extra current into xp and xn
* the common-gate devices carry 20 uA for their gm, and these sources supply the 10 uA above the
* 10 uA that the mirrors take
XM3P XP PBIAS EXTSRCP VDD sg13_hv_pmos w=9.47u l=2u ng=10 ; 10 uA at gm/ID 5, narrow drain on xp
XM3N XN PBIAS EXTSRCN VDD sg13_hv_pmos w=9.47u l=2u ng=10 ; matches XM3P
XR3P VDD EXTSRCP VSS rppd w=0.5u l=57.69u ; 30 kohm
XR3N VDD EXTSRCN VSS rppd w=0.5u l=57.69u ; matches XR3P

* regulation amplifiers
XMTP TAILP NTAIL TAILSRCP VSS sg13_hv_nmos w=6.68u l=2u ng=8 ; 8 uA tail
XMTN TAILN NTAIL TAILSRCN VSS sg13_hv_nmos w=6.68u l=2u ng=8 ; as XMTP
XRTP TAILSRCP VSS VSS rppd w=0.5u l=72.12u ; 37.5 kohm
XRTN TAILSRCN VSS VSS rppd w=0.5u l=72.12u ; as XRTP
XMA1P GATEP INP TAILP VSS sg13_hv_nmos w=47.21u l=1.5u ng=4 ; 4 uA, area for a 2 mV offset
XMA2P MIRRORP VCM TAILP VSS sg13_hv_nmos w=47.21u l=1.5u ng=4 ; matches XMA1P
XMA1N GATEN INN TAILN VSS sg13_hv_nmos w=47.21u l=1.5u ng=4 ; as XMA1P
XMA2N MIRRORN VCM TAILN VSS sg13_hv_nmos w=47.21u l=1.5u ng=4 ; matches XMA1N
XMA3P MIRRORP MIRRORP SUPPLYP VDD sg13_hv_pmos w=3.79u l=2u ng=2 ; gm/ID 5 keeps its offset share small
XMA4P GATEP MIRRORP SUPPLYP VDD sg13_hv_pmos w=3.79u l=2u ng=2 ; matches XMA3P
XMA3N MIRRORN MIRRORN SUPPLYN VDD sg13_hv_pmos w=3.79u l=2u ng=2 ; as XMA3P
XMA4N GATEN MIRRORN SUPPLYN VDD sg13_hv_pmos w=3.79u l=2u ng=2 ; matches XMA3N

* flat high-frequency gain
* a triode pmos sets the gain with the hold capacitor and is also the power-down switch. its
* resistance rises with temperature as the pair's gm falls, so the gain holds over corners.
* the hold capacitor puts the amplifier's zero near 0.2 MHz. with the zero near 2 MHz the input
* turned inductive and rang with the photodiode near 4 MHz, inside the main loop's crossover.
XRZP GATEP ENB HOLDP VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; about 130 kohm in triode
XRZN GATEN ENB HOLDN VDD sg13_hv_pmos w=0.5u l=4u ng=1 ; as XRZP
XCZP HOLDP VSS cap_cmim w=70u l=70u ; 7.4 pF, zero near 0.2 MHz
XCZN HOLDN VSS cap_cmim w=70u l=70u ; as XCZP

* input damping
* the regulation gain near 11 leaves the input underdamped where the input pole meets the
* amplifier pole, with a few pF across the inputs. the series rc adds 1.2 kohm of damping there
* and carries no dc current, so it adds no offset.
XRDP INP DAMPP VSS rppd w=1u l=4.62u ; 1.2 kohm
XRDN INN DAMPN VSS rppd w=1u l=4.62u ; as XRDP
XCDP DAMPP VSS cap_cmim w=70u l=70u ; 7.4 pF, resistive above 20 MHz
XCDN DAMPN VSS cap_cmim w=70u l=70u ; as XCDP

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

.ends input_stage
