* ============================================================================
* rf_sense.spice    Skewed sense inverter, strobe latches, output driver
* ============================================================================

.subckt rf_sense RBL STROBE DOUT SO VDD VSS

* Every device that is off in standby with VDD across it is a PMOS of
* l=0.25u or longer or one of two stacked NMOS at minimum length, because a
* longer lv NMOS leaks more in this kit.

* Skewed inverter
* The input devices are copied as gate load on the replica bitline, so their
* sizes change only together with that copy. The trip stays near 0.6 VDD,
* where XSP is only just above threshold, and a weaker pull-down or a wider
* XSP adds bitline load faster than it shortens the sense time.
XSH   SH    STROBE VDD   VDD  sg13_lv_pmos w=1.00u l=0.25u   ; header, off in standby, sets the stack leakage
XSP   SO    RBL    SH    VDD  sg13_lv_pmos w=2.00u l=0.13u
XSN1  SO    RBL    SN    VSS  sg13_lv_nmos w=0.15u l=0.13u   ; stacked pair pulls the trip up
XSN2  SN    RBL    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* Local strobe phase
XIP   STB   STROBE VDD   VDD  sg13_lv_pmos w=0.60u l=0.25u   ; STB opens the sense latch, within 0.1 ns of a margin-mode strobe at ff
XIN   STB   STROBE VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u   ; STB's fall opens DOUT's pull-up on a read-1

* Sense latch input, transparent while STROBE is low
XT1PD T1P   SO     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XT1PC M     STROBE T1P   VDD  sg13_lv_pmos w=0.60u l=0.25u   ; resets M high at a read's start within a margin-mode window at ff
XT1NC M     STB    T1N   VSS  sg13_lv_nmos w=0.50u l=0.13u   ; SO rising to M falling is the latch's setup
XT1ND T1N   SO     VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u

* Sense latch hold, closed by the rising strobe
XM1P  MB    M      VDD   VDD  sg13_lv_pmos w=0.60u l=0.25u   ; drives the output stage's gates
XM1N1 MB    M      MN    VSS  sg13_lv_nmos w=0.30u l=0.13u
XM1N2 MN    M      VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XF1PD F1P   MB     VDD   VDD  sg13_lv_pmos w=0.15u l=0.50u
XF1PC M     STB    F1P   VDD  sg13_lv_pmos w=0.15u l=0.13u
XF1NC M     STROBE F1N   VSS  sg13_lv_nmos w=0.15u l=0.13u
XF1N1 F1N   MB     F1M   VSS  sg13_lv_nmos w=0.15u l=0.13u
XF1N2 F1M   MB     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* Output latch input and DOUT driver, transparent while STROBE is high
* STROBE itself switches the pull-down, so a read-0 reaches DOUT in one
* stage and a read-1 in two.
XT2PD T2P   MB     VDD   VDD  sg13_lv_pmos w=1.20u l=0.25u   ; 10 fF of DOUT load and 4 fF of drawn wire
XT2PC DOUT  STB    T2P   VDD  sg13_lv_pmos w=1.20u l=0.13u
XT2NC DOUT  STROBE T2N   VSS  sg13_lv_nmos w=0.60u l=0.13u
XT2N1 T2N   MB     T2M   VSS  sg13_lv_nmos w=0.60u l=0.13u
XT2N2 T2M   MB     VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u

* Output latch hold, closed while STROBE is low
XI5P  DB    DOUT   VDD   VDD  sg13_lv_pmos w=0.15u l=0.50u
XI5N1 DB    DOUT   DBN   VSS  sg13_lv_nmos w=0.15u l=0.13u
XI5N2 DBN   DOUT   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XF2PD F2P   DB     VDD   VDD  sg13_lv_pmos w=0.15u l=0.35u
XF2PC DOUT  STROBE F2P   VDD  sg13_lv_pmos w=0.15u l=0.13u
XF2NC DOUT  STB    F2N   VSS  sg13_lv_nmos w=0.15u l=0.13u
XF2ND F2N   DB     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

.ends rf_sense
