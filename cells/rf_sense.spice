* ============================================================================
* rf_sense.spice    Skewed sense inverter, strobe latches, output driver
* ============================================================================

.subckt rf_sense RBL STROBE DOUT SO VDD VSS

* Skewed inverter
* The trip sits near 0.6 VDD (848 mV at ff, 788 mV at fs in the rbl bench).
* The pull-up sits under a header that STROBE
* turns off once the strobe state holds both latches, so in standby the
* wide sense PMOS leaks through two off devices in series.
XSH   SH    STROBE VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u   ; equal to XSP, shares its diffusion
XSP   SO    RBL   SH    VDD  sg13_lv_pmos w=2.00u l=0.13u   ; doubled for the header in series
XSN1  SO    RBL   SN    VSS  sg13_lv_nmos w=0.15u l=0.13u   ; stacked pair pulls the trip up
XSN2  SN    RBL   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* Local strobe phases
XIP   STB   STROBE VDD  VDD  sg13_lv_pmos w=0.60u l=0.18u   ; l=0.18u leaks a third, and it is off in standby
XIN   STB   STROBE VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; STB runs to four gates and 8 fF of wire

* Sense latch, transparent while STROBE is low
XT1N  SO    STB   M     VSS  sg13_lv_nmos w=0.15u l=0.13u
XT1P  SO    STROBE M    VDD  sg13_lv_pmos w=0.15u l=0.13u
XM1P  MB    M     VDD   VDD  sg13_lv_pmos w=0.90u l=0.18u   ; drives MB and, once the strobe opens the output latch, S
XM1N  MB    M     VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u
XF1P1 F1    MB    VDD   VDD  sg13_lv_pmos w=0.15u l=0.18u   ; feedback, l=0.18u for leakage
XF1P2 M     STB   F1    VDD  sg13_lv_pmos w=0.15u l=0.18u
XF1N2 M     STROBE F1N  VSS  sg13_lv_nmos w=0.15u l=0.13u
XF1N1 F1N   MB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* Output latch, transparent while STROBE is high
XT2N  MB    STROBE S    VSS  sg13_lv_nmos w=0.45u l=0.13u   ; 7 fF of S behind the pass gate
XT2P  MB    STB   S     VDD  sg13_lv_pmos w=0.45u l=0.13u
XS1P  SB    S     VDD   VDD  sg13_lv_pmos w=0.90u l=0.18u   ; SB carries 9 fF of wire and the DOUT driver
XS1N  SB    S     VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u
XF2P1 F2    SB    VDD   VDD  sg13_lv_pmos w=0.15u l=0.18u   ; feedback, l=0.18u for leakage
XF2P2 S     STROBE F2   VDD  sg13_lv_pmos w=0.15u l=0.18u
XF2N2 S     STB   F2N   VSS  sg13_lv_nmos w=0.15u l=0.13u
XF2N1 F2N   SB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* Output driver
XDP   DOUT  SB    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u   ; 20 fF of output wire and next-stage flop in 0.1 ns
XDN   DOUT  SB    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u

.ends rf_sense
