* VDDD-absent detector, one for all level shifters
* DET follows VDDA while VDDD is absent and pulls every shifter into its
* power-down state. One detector instead of one a shifter: at ff, 85 C, with
* VDDA at 1.6 V and VDDD at its low end of 1.08 V, XPD sees only 0.52 V of gate
* drive but still conducts a few nA, which twelve copies multiplied to 24.6 nA.

.subckt vdddabsent VDDD DET VDDA VSS
XPD DET VDDD VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longest allowed, only leakage while VDDD is up
XND DET VDDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds DET low against XPD from VDDD = 0.7 V up
CWD DET VSS 30f $ wire estimate, the line along twelve shifters
.ends vdddabsent
