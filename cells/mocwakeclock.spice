* mocwakeclock top
.subckt mocwakeclock VDDA VDDD VSS VR VR1 VR2 PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
XANA VDDA VDDD VSS VR VR1 VR2 PRE_A PRE_B DIS_AN DIS_BN SEL PDA T5 T4 T3 T2 T1 T0 CMP
+ SEL_S DIS_AS wakeclock
XSEQ CMP PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_S DIS_AS PRE_A PRE_B DIS_AN DIS_BN SEL PDA T5 T4 T3 T2 T1 T0 CLK READY VDDD VSS sequencer

* wire estimates, logic to shifters
CWCMP CMP VSS 10f
CWSS SEL_S VSS 10f
CWSDA DIS_AS VSS 10f
.ends
