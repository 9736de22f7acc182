* Continuous-time comparator

.subckt comparator INP INN CMP BIASP VDDA VDDD VSS PD PDB

* bias from one copy of the reference unit
XPB bias_src BIASP VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same geometry as the reference unit, 125 nA
XPBS nbias PD bias_src VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series switch, small drop at 125 nA
XNB nbias nbias VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS unit, long for mirror matching
XNG load_gate nbias VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit into the load-gate diode
XPG load_gate load_gate VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, about 1.1 V below VDDA

* preamplifier
XN0 tail1 nbias VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units, 500 nA
XN1 pre_n INP tail1 VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ wide for weak inversion gm and low 1/f noise
XN2 pre_p INN tail1 VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ matched to XN1
XPR1 pre_n load_gate VDDA VDDA sg13_hv_pmos w=0.3u l=3.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ triode load, about 0.2 V drop, gain 8 to 11
XPR2 pre_p load_gate VDDA VDDA sg13_hv_pmos w=0.3u l=3.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XPR1

* second stage
XN7 tail2 nbias VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units, 500 nA
XN5 load_n pre_p tail2 VSS sg13_hv_nmos w=1.5u l=1u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ small to keep the preamplifier nodes light
XN6 load_p pre_n tail2 VSS sg13_hv_nmos w=1.5u l=1u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ matched to XN5
XP1 load_n load_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode load, low Vsg for pair headroom at 1.4 V
XP2 load_p load_p VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XP1
XNB1 load_n nbias VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half-unit bleed keeps the mirrors conducting
XNB2 load_p nbias VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XNB1

* output stage
XP3 mirror load_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy of XP1
XP4 out load_p VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy of XP2
XN3 mirror mirror VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for output resistance, small gate area
XN4 out mirror VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XN3

* output inverter on VDDD
XPI CMP out VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ thick oxide takes the VDDA-level gate
XNI CMP out VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, keeps the load on out small

* power-down switches
XNPB nbias PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, clamps every NMOS mirror off
XPPG load_gate PDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, turns the triode loads off
XNT1 tail1 PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, defines the preamplifier nodes at 0 V
XNT2 tail2 PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, defines the second-stage tail
XPP1 load_n PDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, turns XP3 off
XPP2 load_p PDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, turns XP4 off
XNP3 mirror PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, turns XN4 off
XPP4 out PDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds CMP low

* wire estimates
CWP INP VSS 2f $ wire estimate
CWN INN VSS 2f $ wire estimate
CWC CMP VSS 2f $ wire estimate
CWB BIASP VSS 3f $ wire estimate, bias line from the reference
CWD PD VSS 1f $ wire estimate
CWE PDB VSS 1f $ wire estimate

.ends comparator
