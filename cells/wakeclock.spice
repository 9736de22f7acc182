* wake clock analog top
.subckt wakeclock VDDA VDDD VSS VR VR1 VR2 PRE_A PRE_B DIS_AN DIS_BN SEL PDA T5 T4 T3 T2 T1 T0 CMP
+ SEL_S DIS_AS

* level shifters to VDDA, the trim lines on latch-only shifters
XDET VDDD DET VDDA VSS vdddabsent
XLPD PDA PD PDB DET VDDD VDDA VSS lshift
XLPA PRE_A PREH_A PRE_AN DET VDDD VDDA VSS lshift
XLPB PRE_B PREH_B PRE_BN DET VDDD VDDA VSS lshift
XLDA DIS_AN DIS_ANH DIS_A DET VDDD VDDA VSS lshift
XLDB DIS_BN DIS_BNH DIS_B DET VDDD VDDA VSS lshift
XLSL SEL SELH SELB DET VDDD VDDA VSS lshift
XLT5 T5 TH5 TN5 DET VDDD VDDA VSS lshiftstatic
XLT4 T4 TH4 TN4 DET VDDD VDDA VSS lshiftstatic
XLT3 T3 TH3 TN3 DET VDDD VDDA VSS lshiftstatic
XLT2 T2 TH2 TN2 DET VDDD VDDA VSS lshiftstatic
XLT1 T1 TH1 TN1 DET VDDD VDDA VSS lshiftstatic
XLT0 T0 TH0 TN0 DET VDDD VDDA VSS lshiftstatic

* switch levels sensed back for the sequencer's ordering
* Each senses the shifter output that drives the switch gate itself.
XSSL SELB SEL_S VDDD VSS sense
XSDA DIS_ANH DIS_AS VDDD VSS sense

* current reference and core
XREF VR VG VC D1 D3 D3 BIASP VDDA VSS PD PDB refloop
XCORE VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB VSS mobcore

* trim and ramp switches
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP TH5 TH4 TH3 TH2 TH1 TH0 TN5 TN4 TN3 TN2 TN1 TN0 VDDA VSS trimsw
XRAMP VR1 VA VB DA DB DUMP PRE_AN PRE_BN DIS_ANH DIS_A DIS_BNH DIS_B BIASP VDDA VSS rampsw

* comparator path
XMUX VA VB VR2 INP INN SELH SELB VDDA VSS chopmux
XCMP INP INN CMP BIASP VDDA VDDD VSS PD PDB comparator

* wire estimates between blocks
* Routing of 50 to 200 um of Metal2 at about 0.1 fF/um, plus vias. The nets of
* mobcore carry its extracted wiring instead.
CWBP BIASP VSS 20f
CWIP INP VSS 10f
CWIN INN VSS 10f
.ends
