* Level shifter 1.2 V to 1.5 V for the trim lines, latch only
* The trim lines change only at a half-period boundary and drive two small
* switch gates each, so the latch's own nodes drive them and the output
* inverters of lshift are left out: seven transistors instead of eleven.

.subckt lshiftstatic IN OUT OUTB DET VDDD VDDA VSS

* complement input on VDDD
XIP in_b IN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one small hv gate
XIN in_b IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one small hv gate

* cross-coupled latch, its nodes are the outputs
XN1 OUTB IN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ overpowers XP1 with only 1.08 V of gate drive at ss, -20 C
XN2 OUT in_b VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XN1
XP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the NMOS wins; about 6 ns into 8 um of switch gate
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XP1

* pull OUTB low when VDDD is absent, so that OUT rests high as in lshift
XN3 OUTB DET VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ beats XP1 once DET reaches VDDA

* wire estimates
CWI IN VSS 2f $ wire estimate
CWO OUT VSS 5f $ wire estimate, local part of the trim line
CWB OUTB VSS 5f $ wire estimate, local part of the trim line

.ends lshiftstatic
