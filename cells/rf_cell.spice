* ============================================================================
* rf_cell.spice    8T register file bit cell, one read port
* ============================================================================

.subckt rf_cell WWL RWL WBL WBLB RBL VDD VSS

* Storage pair
* The NMOS pull-downs and access devices stay at minimum length. At ff, 85 C
* a w=0.36u lv NMOS leaks 0.62 nA off at l=0.13u and 6.0 nA at l=0.50u,
* because the halo's reverse short-channel effect outweighs the longer channel.
* The pull-downs need no ratio over the access devices: every write drives a
* whole row with one write bitline of each column low, and both write
* bitlines rest at VDD whenever no write is in progress.
XPU1  Q    QB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.50u   ; long L halves the off-current of l=0.30u, and the weak load eases the write
XPD1  Q    QB   VSS  VSS  sg13_lv_nmos w=0.18u l=0.13u   ; one strip width with the access devices, the least leakage per device
XPU2  QB   Q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.50u
XPD2  QB   Q    VSS  VSS  sg13_lv_nmos w=0.18u l=0.13u

* Write access
XAX1  WBL  WWL  Q    VSS  sg13_lv_nmos w=0.18u l=0.13u   ; narrow-width effect, leaks 18% less than 0.15u at ff and drives the same at ss
XAX2  WBLB WWL  QB   VSS  sg13_lv_nmos w=0.18u l=0.13u

* Read stack
XRA   RBL  RWL  RM   VSS  sg13_lv_nmos w=0.30u l=0.13u   ; RDaux, gate on the read wordline; 0.30u cuts the sense time 15 % for 0.13 nA more at ff
XRD   RM   QB   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; RD, pulls RBL low when Q stores 0

.ends rf_cell
