* Level shifter 1.2 V to 1.5 V

.subckt lshift IN OUT OUTB DET VDDD VDDA VSS

* complement input on VDDD
XIP in_b IN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one small hv gate
XIN in_b IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one small hv gate

* cross-coupled latch
XN1 set IN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ overpowers XP1 with only 1.08 V of gate drive at ss, -20 C
XN2 reset in_b VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XN1
XP1 set reset VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the NMOS wins the contention
XP2 reset set VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XP1

* pull set low when VDDD is absent, from the shared detector (vdddabsent)
XN3 set DET VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats XP1 once DET reaches VDDA

* output inverters
XOP1 OUT set VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives 30 fF in a few ns
XON1 OUT set VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives 30 fF in a few ns
XOP2 OUTB reset VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XOP1
XON2 OUTB reset VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matched to XON1

* wire estimates
CWI IN VSS 2f $ wire estimate
CWO OUT VSS 5f $ wire estimate, local part of the control line
CWB OUTB VSS 5f $ wire estimate, local part of the control line

.ends lshift
