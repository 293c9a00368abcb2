* ============================================================================
* rf_replica.spice    Replica read bitline that times the strobe
* ============================================================================

.subckt rf_replica RD_EN MS PCH_B STROBE_DET VDD VSS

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
XGLN  VSS    RWLN   VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u m=1
XGLM  VSS    RWLM   VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u m=13

* Normal units
* A unit is three read stacks in series and carries a third of one stack.
* Five of them time a normal read, so the window is about 2.3 times the
* time a healthy cell needs to reach the sense trip on the drawn column.
XUN1_A1 RBLR   RWLN   UN1_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN1_D1 UN1_1  VDD    UN1_2  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN1_A2 UN1_2  RWLN   UN1_3  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN1_D2 UN1_3  VDD    UN1_4  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN1_A3 UN1_4  RWLN   UN1_5  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN1_D3 UN1_5  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_A1 RBLR   RWLN   UN2_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_D1 UN2_1  VDD    UN2_2  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_A2 UN2_2  RWLN   UN2_3  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_D2 UN2_3  VDD    UN2_4  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_A3 UN2_4  RWLN   UN2_5  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN2_D3 UN2_5  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_A1 RBLR   RWLN   UN3_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_D1 UN3_1  VDD    UN3_2  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_A2 UN3_2  RWLN   UN3_3  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_D2 UN3_3  VDD    UN3_4  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_A3 UN3_4  RWLN   UN3_5  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN3_D3 UN3_5  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_A1 RBLR   RWLN   UN4_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_D1 UN4_1  VDD    UN4_2  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_A2 UN4_2  RWLN   UN4_3  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_D2 UN4_3  VDD    UN4_4  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_A3 UN4_4  RWLN   UN4_5  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN4_D3 UN4_5  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_A1 RBLR   RWLN   UN5_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_D1 UN5_1  VDD    UN5_2  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_A2 UN5_2  RWLN   UN5_3  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_D2 UN5_3  VDD    UN5_4  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_A3 UN5_4  RWLN   UN5_5  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUN5_D3 UN5_5  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u

* Margin units, enabled by MS
* Three whole stacks more cut the window to about 1.7 times that time. A
* narrower window fails healthy ports at ss and sf under mismatch, because
* the sense latch needs SO ahead of the strobe; a wider one lets too large a
* read-stack resistance pass.
XUM1_A1 RBLR   RWLM   UM1_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUM1_D1 UM1_1  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUM2_A1 RBLR   RWLM   UM2_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUM2_D1 UM2_1  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XUM3_A1 RBLR   RWLM   UM3_1  VSS  sg13_lv_nmos w=0.20u l=0.13u
XUM3_D1 UM3_1  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u

* Idle read stacks
* Sixteen leaking stacks, as on a real bitline with every cell storing 0,
* one in each row.
XIDA0   RBLR   VSS    IDM0   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD0   IDM0   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA1   RBLR   VSS    IDM1   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD1   IDM1   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA2   RBLR   VSS    IDM2   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD2   IDM2   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA3   RBLR   VSS    IDM3   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD3   IDM3   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA4   RBLR   VSS    IDM4   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD4   IDM4   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA5   RBLR   VSS    IDM5   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD5   IDM5   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA6   RBLR   VSS    IDM6   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD6   IDM6   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA7   RBLR   VSS    IDM7   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD7   IDM7   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA8   RBLR   VSS    IDM8   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD8   IDM8   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA9   RBLR   VSS    IDM9   VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD9   IDM9   VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA10  RBLR   VSS    IDM10  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD10  IDM10  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA11  RBLR   VSS    IDM11  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD11  IDM11  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA12  RBLR   VSS    IDM12  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD12  IDM12  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA13  RBLR   VSS    IDM13  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD13  IDM13  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA14  RBLR   VSS    IDM14  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD14  IDM14  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDA15  RBLR   VSS    IDM15  VSS  sg13_lv_nmos w=0.20u l=0.13u
XIDD15  IDM15  VDD    VSS    VSS  sg13_lv_nmos w=0.20u l=0.13u

* Precharge and copy of the sense inverter
XPC   RBLR   PCH_B  VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u
XSP   SOR    RBLR   VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u   ; the sense PMOS's gate load, with no header
XSN1  SOR    RBLR   SNR    VSS  sg13_lv_nmos w=0.15u l=0.13u
XSN2  SNR    RBLR   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* Keepers, one per enabled unit
* Each is sized with its unit, so the keeper slows the replica as much as it
* slows a real bitline.
XKN1  RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=6.00u   ; a third of the bitline keeper
XKN2  RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=6.00u
XKN3  RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=6.00u
XKN4  RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=6.00u
XKN5  RBLR   SOR    VDD    VDD  sg13_lv_pmos w=0.15u l=6.00u
XKM1  RBLR   SOR    KM1    VDD  sg13_lv_pmos w=0.15u l=2.00u   ; equal to the bitline keeper
XKS1  KM1    MSB    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XKM2  RBLR   SOR    KM2    VDD  sg13_lv_pmos w=0.15u l=2.00u
XKS2  KM2    MSB    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XKM3  RBLR   SOR    KM3    VDD  sg13_lv_pmos w=0.15u l=2.00u
XKS3  KM3    MSB    VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u

* Low-trip detector
* The first stage trips near 0.4 VDD, so the replica falls further than a
* real bitline before the strobe fires.
XDP   D1     RBLR   VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XDN   D1     RBLR   VSS    VSS  sg13_lv_nmos w=1.00u l=0.13u
XB1P  D2     D1     VDD    VDD  sg13_lv_pmos w=0.30u l=0.13u
XB1N  D2     D1     VSS    VSS  sg13_lv_nmos w=0.45u l=0.13u   ; favours the falling edge in the strobe path
XB2P  STROBE_DET D2 VDD    VDD  sg13_lv_pmos w=1.20u l=0.13u
XB2N  STROBE_DET D2 VSS    VSS  sg13_lv_nmos w=0.45u l=0.13u

.ends rf_replica
