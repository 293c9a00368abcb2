* ============================================================================
* rf_replica.spice    Replica read bitline that times the strobe
* ============================================================================

.subckt rf_replica RD_EN MS PCH_B STROBE_DET STROBE VDD VSS

* Enable and margin select
* The wordline path copies the decoder's enable path device for device: the
* NAND3 predecode with its line load, the row NOR2, the inverter and the
* driver, so both wordlines rise together at every corner. The predecode line
* (ENB) is drawn sixteen row pitches long.
XEN1  ENB    RD_EN  EN1    VSS  sg13_lv_nmos w=1.80u l=0.13u
XEN2  EN1    VDD    EN2    VSS  sg13_lv_nmos w=1.80u l=0.13u
XEN3  EN2    VDD    VSS    VSS  sg13_lv_nmos w=1.80u l=0.13u
XEP1  ENB    RD_EN  VDD    VDD  sg13_lv_pmos w=1.00u l=0.13u
XEP2  ENB    VDD    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u
XEP3  ENB    VDD    VDD    VDD  sg13_lv_pmos w=0.40u l=0.13u
XLN1  VSS    ENB    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u   ; two more row gates, as on a predecode line
XLP1  VDD    ENB    VDD    VDD  sg13_lv_pmos w=1.50u l=0.13u
XLN2  VSS    ENB    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u
XLP2  VDD    ENB    VDD    VDD  sg13_lv_pmos w=1.50u l=0.13u
XMIP  MSB    MS     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XMIN  MSB    MS     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* Normal units' wordline
XRNNL RN     ENB    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u
XRNNH RN     VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XRNPL RN     ENB    RNS    VDD  sg13_lv_pmos w=1.50u l=0.13u
XRNPH RNS    VSS    VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u
XRNIN RNB    RN     VSS    VSS  sg13_lv_nmos w=0.80u l=0.13u
XRNIP RNB    RN     VDD    VDD  sg13_lv_pmos w=1.20u l=0.13u
XRNDN RWLN   RNB    VSS    VSS  sg13_lv_nmos w=1.60u l=0.13u ng=2
XRNDP RWLN   RNB    VDD    VDD  sg13_lv_pmos w=2.80u l=0.13u ng=2

* Margin units' wordline
XRMNL RM     ENB    VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u
XRMNH RM     MSB    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XRMPL RM     ENB    RMS    VDD  sg13_lv_pmos w=1.50u l=0.13u
XRMPH RMS    MSB    VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u
XRMIN RMB    RM     VSS    VSS  sg13_lv_nmos w=0.80u l=0.13u
XRMIP RMB    RM     VDD    VDD  sg13_lv_pmos w=1.20u l=0.13u
XRMDN RWLM   RMB    VSS    VSS  sg13_lv_nmos w=1.60u l=0.13u ng=2
XRMDP RWLM   RMB    VDD    VDD  sg13_lv_pmos w=2.80u l=0.13u ng=2

* Wordline loads
* Each replica wordline carries the gate load of sixteen read stacks,
* whatever number of units it drives, and is drawn as long as sixteen column
* pitches between its driver and its gates.
XGLN  VSS    RWLN   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u m=10
XGLM  VSS    RWLM   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u m=10

* Normal units
* A unit is two or four read stacks in series and carries a half or a
* quarter of one stack, built of the cell's own read devices so that it
* tracks them and averages their mismatch.
XUN1_A1 RBLR   RWLN   UN1_1  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN1_D1 UN1_1  VDD    UN1_2  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN1_A2 UN1_2  RWLN   UN1_3  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN1_D2 UN1_3  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_A1 RBLR   RWLN   UN2_1  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_D1 UN2_1  VDD    UN2_2  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_A2 UN2_2  RWLN   UN2_3  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_D2 UN2_3  VDD    UN2_4  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_A3 UN2_4  RWLN   UN2_5  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_D3 UN2_5  VDD    UN2_6  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_A4 UN2_6  RWLN   UN2_7  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUN2_D4 UN2_7  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u

* Margin units, enabled by MS
* A copy of the normal units, so margin mode reads with twice the current.
XUM1_A1 RBLR   RWLM   UM1_1  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM1_D1 UM1_1  VDD    UM1_2  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM1_A2 UM1_2  RWLM   UM1_3  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM1_D2 UM1_3  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_A1 RBLR   RWLM   UM2_1  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_D1 UM2_1  VDD    UM2_2  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_A2 UM2_2  RWLM   UM2_3  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_D2 UM2_3  VDD    UM2_4  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_A3 UM2_4  RWLM   UM2_5  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_D3 UM2_5  VDD    UM2_6  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_A4 UM2_6  RWLM   UM2_7  VSS  sg13_lv_nmos w=0.30u l=0.13u
XUM2_D4 UM2_7  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u

* Idle read stacks
* Sixteen leaking stacks, as on a real bitline with every cell storing 0,
* one in each row.
XIDA0   RBLR   VSS    IDM0   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD0   IDM0   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA1   RBLR   VSS    IDM1   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD1   IDM1   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA2   RBLR   VSS    IDM2   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD2   IDM2   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA3   RBLR   VSS    IDM3   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD3   IDM3   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA4   RBLR   VSS    IDM4   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD4   IDM4   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA5   RBLR   VSS    IDM5   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD5   IDM5   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA6   RBLR   VSS    IDM6   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD6   IDM6   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA7   RBLR   VSS    IDM7   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD7   IDM7   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA8   RBLR   VSS    IDM8   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD8   IDM8   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA9   RBLR   VSS    IDM9   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD9   IDM9   VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA10  RBLR   VSS    IDM10  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD10  IDM10  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA11  RBLR   VSS    IDM11  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD11  IDM11  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA12  RBLR   VSS    IDM12  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD12  IDM12  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA13  RBLR   VSS    IDM13  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD13  IDM13  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA14  RBLR   VSS    IDM14  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD14  IDM14  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDA15  RBLR   VSS    IDM15  VSS  sg13_lv_nmos w=0.30u l=0.13u
XIDD15  IDM15  VDD    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u

* Precharge and copy of the sense inverter
XPC   RBLR   PCH_B  VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u
XSP   SOR    RBLR   VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u   ; the sense PMOS's gate load, with no header
XSN1  SOR    RBLR   SNR    VSS  sg13_lv_nmos w=0.15u l=0.13u
XSN2  SNR    RBLR   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* Keepers, one per mode
* Each mode's keeper matches its units, three quarters of a read stack, with
* three quarters of the bitline keeper. One device of l=2.50u stands for a
* half and a quarter keeper in parallel (l=4 and l=8) and fits the column's
* width, which the l=8 device does not.
XKN   RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=2.50u
XKM   RBLR   SOR    KM     VDD  sg13_lv_pmos w=0.15u l=2.50u
XKS   KM     MSB    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u   ; the two switches of the halves in one

* Low-trip detector
* The detector trips when D1 crosses half supply, with the replica bitline
* near 0.4 VDD. STROBE_DET only clears READ in rf_control, so its two
* inverters stay small and off the strobe path.
XDP   D1     RBLR   VDD    VDD  sg13_lv_pmos w=3.00u l=0.13u   ; three times the NMOS, for the trip and the state's gates
XDN   D1     RBLR   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u
XB1P  D2     D1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XB1N  D2     D1     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XB2P  STROBE_DET D2 VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u
XB2N  STROBE_DET D2 VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u

* Strobe state
* STATE is RD_EN inverted and STATE_B is D1 nor STATE, so STROBE is high
* whenever no read is in progress. RD_EN rising clears it at a read's start,
* ahead of the replica wordline, and D1 sets it. RD_EN falls only once
* STROBE_DET has cleared the read state, and STATE then rises to hold
* STATE_B low, well before the replica precharge can drop D1, so STROBE
* stays high until the next read. No node keeps a state of its own, so the
* macro powers up with STROBE high and the sense header off.
XSAN1 STATE_B D1      VSS    VSS  sg13_lv_nmos w=4.00u l=0.13u   ; the set, into the driver's gates
XSAN2 STATE_B STATE   VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u
XSAP1 SA      D1      VDD    VDD  sg13_lv_pmos w=4.00u l=0.13u   ; the clear, STROBE falls ahead of RWL
XSAP2 STATE_B STATE   SA     VDD  sg13_lv_pmos w=4.00u l=0.13u
XSBN1 STATE   RD_EN   VSS    VSS  sg13_lv_nmos w=2.00u l=0.13u   ; drives both 4 um clear devices
XSBP1 STATE   RD_EN   VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u

* Strobe driver
XSTP  STROBE STATE_B VDD   VDD  sg13_lv_pmos w=12.00u l=0.13u ng=4   ; sixteen sense stages and 16 fF of wire
XSTN  STROBE STATE_B VSS   VSS  sg13_lv_nmos w=6.00u l=0.13u ng=2

.ends rf_replica
