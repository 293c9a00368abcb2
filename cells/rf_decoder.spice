* ============================================================================
* rf_decoder.spice    4-to-16 wordline decoder with drivers
* ============================================================================

.subckt rf_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* Address inverters
XNI0  A0B  A0  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; two predecode inputs per rail
XPI0  A0B  A0  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XNI1  A1B  A1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPI1  A1B  A1  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XNI2  A2B  A2  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPI2  A2B  A2  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XNI3  A3B  A3  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPI3  A3B  A3  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u

* Low predecode (A1 A0) with enable
* EN is folded into this predecode as a NAND3, so the row gate is a NOR2 and EN
* loads four gates instead of sixteen. EN low holds all four lines high, which
* keeps every wordline low while the address changes.
XNL0E LOW0B EN   LOW0M VSS  sg13_lv_nmos w=1.80u l=0.13u   ; three in series pull four rows and the wire
XNL0H LOW0M A1B  LOW0S VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL0L LOW0S A0B  VSS   VSS  sg13_lv_nmos w=1.80u l=0.13u
XPL0E LOW0B EN   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u   ; sets the deselect edge when EN falls
XPL0H LOW0B A1B  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u   ; address deselect only, EN covers the rest
XPL0L LOW0B A0B  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u

XNL1E LOW1B EN   LOW1M VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL1H LOW1M A1B  LOW1S VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL1L LOW1S A0   VSS   VSS  sg13_lv_nmos w=1.80u l=0.13u
XPL1E LOW1B EN   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u
XPL1H LOW1B A1B  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u
XPL1L LOW1B A0   VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u

XNL2E LOW2B EN   LOW2M VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL2H LOW2M A1   LOW2S VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL2L LOW2S A0B  VSS   VSS  sg13_lv_nmos w=1.80u l=0.13u
XPL2E LOW2B EN   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u
XPL2H LOW2B A1   VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u
XPL2L LOW2B A0B  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u

XNL3E LOW3B EN   LOW3M VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL3H LOW3M A1   LOW3S VSS  sg13_lv_nmos w=1.80u l=0.13u
XNL3L LOW3S A0   VSS   VSS  sg13_lv_nmos w=1.80u l=0.13u
XPL3E LOW3B EN   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u
XPL3H LOW3B A1   VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u
XPL3L LOW3B A0   VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u

* High predecode (A3 A2)
XNH0H HIGH0B A3B HIGH0S VSS sg13_lv_nmos w=0.80u l=0.13u   ; settles before EN, so not on the timed path
XNH0L HIGH0S A2B VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPH0H HIGH0B A3B VDD    VDD sg13_lv_pmos w=1.20u l=0.13u   ; fast deselect shortens the lag EN needs
XPH0L HIGH0B A2B VDD    VDD sg13_lv_pmos w=1.20u l=0.13u

XNH1H HIGH1B A3B HIGH1S VSS sg13_lv_nmos w=0.80u l=0.13u
XNH1L HIGH1S A2  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPH1H HIGH1B A3B VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XPH1L HIGH1B A2  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u

XNH2H HIGH2B A3  HIGH2S VSS sg13_lv_nmos w=0.80u l=0.13u
XNH2L HIGH2S A2B VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPH2H HIGH2B A3  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XPH2L HIGH2B A2B VDD    VDD sg13_lv_pmos w=1.20u l=0.13u

XNH3H HIGH3B A3  HIGH3S VSS sg13_lv_nmos w=0.80u l=0.13u
XNH3L HIGH3S A2  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPH3H HIGH3B A3  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XPH3L HIGH3B A2  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u

* Predecode wire along sixteen rows
XCL0  LOW0B  VSS cparasitic c=5f   ; about 40 um of Metal2
XCL1  LOW1B  VSS cparasitic c=5f
XCL2  LOW2B  VSS cparasitic c=5f
XCL3  LOW3B  VSS cparasitic c=5f
XCH0  HIGH0B VSS cparasitic c=5f
XCH1  HIGH1B VSS cparasitic c=5f
XCH2  HIGH2B VSS cparasitic c=5f
XCH3  HIGH3B VSS cparasitic c=5f

* Rows
* Each row is a NOR2 of its two predecode lines, with the EN-bearing LOW line on
* the PMOS next to the output, then two inverters onto the wordline.
XNR0L  SEL0   LOW0B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u          ; EN fall path
XNR0H  SEL0   HIGH0B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR0L  SEL0   LOW0B  SEL0S  VDD sg13_lv_pmos w=1.50u l=0.13u          ; series pair sets the select edge
XPR0H  SEL0S  HIGH0B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u          ; already on when EN arrives, wide for low resistance
XND0   WLB0   SEL0   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u          ; fanout of about 4 onto the wordline driver
XPD0   WLB0   SEL0   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW0   WL0    WLB0   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2     ; 32 access gates and 32 um of Metal2
XPW0   WL0    WLB0   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR1L  SEL1   LOW1B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR1H  SEL1   HIGH0B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR1L  SEL1   LOW1B  SEL1S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR1H  SEL1S  HIGH0B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND1   WLB1   SEL1   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD1   WLB1   SEL1   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW1   WL1    WLB1   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW1   WL1    WLB1   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR2L  SEL2   LOW2B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR2H  SEL2   HIGH0B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR2L  SEL2   LOW2B  SEL2S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR2H  SEL2S  HIGH0B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND2   WLB2   SEL2   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD2   WLB2   SEL2   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW2   WL2    WLB2   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW2   WL2    WLB2   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR3L  SEL3   LOW3B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR3H  SEL3   HIGH0B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR3L  SEL3   LOW3B  SEL3S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR3H  SEL3S  HIGH0B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND3   WLB3   SEL3   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD3   WLB3   SEL3   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW3   WL3    WLB3   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW3   WL3    WLB3   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR4L  SEL4   LOW0B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR4H  SEL4   HIGH1B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR4L  SEL4   LOW0B  SEL4S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR4H  SEL4S  HIGH1B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND4   WLB4   SEL4   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD4   WLB4   SEL4   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW4   WL4    WLB4   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW4   WL4    WLB4   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR5L  SEL5   LOW1B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR5H  SEL5   HIGH1B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR5L  SEL5   LOW1B  SEL5S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR5H  SEL5S  HIGH1B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND5   WLB5   SEL5   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD5   WLB5   SEL5   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW5   WL5    WLB5   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW5   WL5    WLB5   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR6L  SEL6   LOW2B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR6H  SEL6   HIGH1B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR6L  SEL6   LOW2B  SEL6S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR6H  SEL6S  HIGH1B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND6   WLB6   SEL6   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD6   WLB6   SEL6   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW6   WL6    WLB6   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW6   WL6    WLB6   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR7L  SEL7   LOW3B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR7H  SEL7   HIGH1B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR7L  SEL7   LOW3B  SEL7S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR7H  SEL7S  HIGH1B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND7   WLB7   SEL7   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD7   WLB7   SEL7   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW7   WL7    WLB7   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW7   WL7    WLB7   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR8L  SEL8   LOW0B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR8H  SEL8   HIGH2B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR8L  SEL8   LOW0B  SEL8S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR8H  SEL8S  HIGH2B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND8   WLB8   SEL8   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD8   WLB8   SEL8   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW8   WL8    WLB8   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW8   WL8    WLB8   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR9L  SEL9   LOW1B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR9H  SEL9   HIGH2B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR9L  SEL9   LOW1B  SEL9S  VDD sg13_lv_pmos w=1.50u l=0.13u
XPR9H  SEL9S  HIGH2B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND9   WLB9   SEL9   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD9   WLB9   SEL9   VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW9   WL9    WLB9   VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW9   WL9    WLB9   VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR10L SEL10  LOW2B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR10H SEL10  HIGH2B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR10L SEL10  LOW2B  SEL10S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR10H SEL10S HIGH2B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND10  WLB10  SEL10  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD10  WLB10  SEL10  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW10  WL10   WLB10  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW10  WL10   WLB10  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR11L SEL11  LOW3B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR11H SEL11  HIGH2B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR11L SEL11  LOW3B  SEL11S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR11H SEL11S HIGH2B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND11  WLB11  SEL11  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD11  WLB11  SEL11  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW11  WL11   WLB11  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW11  WL11   WLB11  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR12L SEL12  LOW0B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR12H SEL12  HIGH3B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR12L SEL12  LOW0B  SEL12S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR12H SEL12S HIGH3B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND12  WLB12  SEL12  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD12  WLB12  SEL12  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW12  WL12   WLB12  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW12  WL12   WLB12  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR13L SEL13  LOW1B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR13H SEL13  HIGH3B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR13L SEL13  LOW1B  SEL13S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR13H SEL13S HIGH3B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND13  WLB13  SEL13  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD13  WLB13  SEL13  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW13  WL13   WLB13  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW13  WL13   WLB13  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR14L SEL14  LOW2B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR14H SEL14  HIGH3B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR14L SEL14  LOW2B  SEL14S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR14H SEL14S HIGH3B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND14  WLB14  SEL14  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD14  WLB14  SEL14  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW14  WL14   WLB14  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW14  WL14   WLB14  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

XNR15L SEL15  LOW3B  VSS    VSS sg13_lv_nmos w=0.50u l=0.13u
XNR15H SEL15  HIGH3B VSS    VSS sg13_lv_nmos w=0.30u l=0.13u
XPR15L SEL15  LOW3B  SEL15S VDD sg13_lv_pmos w=1.50u l=0.13u
XPR15H SEL15S HIGH3B VDD    VDD sg13_lv_pmos w=2.00u l=0.13u
XND15  WLB15  SEL15  VSS    VSS sg13_lv_nmos w=0.80u l=0.13u
XPD15  WLB15  SEL15  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u
XNW15  WL15   WLB15  VSS    VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XPW15  WL15   WLB15  VDD    VDD sg13_lv_pmos w=2.80u l=0.13u ng=2

.ends rf_decoder
