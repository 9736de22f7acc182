* mobility core
.subckt mobcore VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB VSS

* reference pair, finger 1.6u/10u throughout the core
* M1 is eight units of two fingers in series (W/L 0.04, 256 um2) and M3 six (192 um2), so a = 4/3.
* At 7 mV um each finger pair has 0.44 mV sigma of VT. The loop turns a millivolt on the top unit of M1 into
* 0.8 % of I_A and on the lower units into less, about 1.5 % sigma for M1 and 1.2 % for M3 (1 mV delvto
* steps, tt, schematic). Four times the first-cut area halves this share and adds about 1 pF to VG.
XM11 N1 VG N1_1 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ M1, two fingers a unit
XM12 N1_1 VG N1_2 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM13 N1_2 VG N1_3 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM14 N1_3 VG N1_4 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM15 N1_4 VG N1_5 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM16 N1_5 VG N1_6 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM17 N1_6 VG N1_7 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM18 N1_7 VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM11
XM31 D3 VG N3_1 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ M3, in triode at VDS = V_R
XM32 N3_1 VG N3_2 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM31
XM33 N3_2 VG N3_3 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM31
XM34 N3_3 VG N3_4 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM31
XM35 N3_4 VG N3_5 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM31
XM36 N3_5 VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XM31

* M1 cascode
* Its gate comes from the replica in refloop, so N1 does not follow VDDA and P1's diode node D1 is no longer M1's drain.
XMC1 D1 VC N1 VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion, small VDsat for D1 at ss, -20 C, 1.4 V

* discharge mirror A: three M1 stacks in parallel, 3 I1
XMA1 NA VG NA1 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ three fingers, four in series
XMA2 NA1 VG NA2 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMA1
XMA3 NA2 VG NA3 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMA1
XMA4 NA3 VG VSS VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMA1
XMCA DA VC NA VSS sg13_hv_nmos w=12u l=5u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ three XMC1, same density, out of deep weak inversion for a small load on DA

* trim source A: two M1 stacks, 2 I1 split into 71 units
XTA1 SA VG NTA1 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ two fingers, four in series
XTA2 NTA1 VG NTA2 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTA1
XTA3 NTA2 VG NTA3 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTA1
XTA4 NTA3 VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTA1

* splitter A, unit 1u/10u, gates on VC
* Common gate and source make the split follow unit count. The long unit keeps SA within about 60 mV of N1.
XSA5 TA5 VC SA VSS sg13_hv_nmos w=32u l=10u ng=32 as=10.9p ad=10.9p ps=85.8u pd=85.8u $ 32 units
XSA4 TA4 VC SA VSS sg13_hv_nmos w=16u l=10u ng=16 as=5.44p ad=5.44p ps=42.9u pd=42.9u $ 16 units
XSA3 TA3 VC SA VSS sg13_hv_nmos w=8u l=10u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u $ 8 units
XSA2 TA2 VC SA VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units
XSA1 TA1 VC SA VSS sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 2 units
XSA0 TA0 VC SA VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 units
* 4 units always to DA: sets f(32) near 4 I1
XSAF DA VC SA VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units
* 4 units always to DUMP: sets the step
XSAD DUMP VC SA VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units

* discharge mirror B
XMB1 NB VG NB1 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMA1
XMB2 NB1 VG NB2 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMB1
XMB3 NB2 VG NB3 VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMB1
XMB4 NB3 VG VSS VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=11.6u pd=11.6u $ as XMB1
XMCB DB VC NB VSS sg13_hv_nmos w=12u l=5u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ as XMCA

* trim source B
XTB1 SB VG NTB1 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTA1
XTB2 NTB1 VG NTB2 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTB1
XTB3 NTB2 VG NTB3 VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTB1
XTB4 NTB3 VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.76u pd=7.76u $ as XTB1

* splitter B
XSB5 TB5 VC SB VSS sg13_hv_nmos w=32u l=10u ng=32 as=10.9p ad=10.9p ps=85.8u pd=85.8u $ 32 units
XSB4 TB4 VC SB VSS sg13_hv_nmos w=16u l=10u ng=16 as=5.44p ad=5.44p ps=42.9u pd=42.9u $ 16 units
XSB3 TB3 VC SB VSS sg13_hv_nmos w=8u l=10u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u $ 8 units
XSB2 TB2 VC SB VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units
XSB1 TB1 VC SB VSS sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 2 units
XSB0 TB0 VC SB VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 units
XSBF DB VC SB VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units
XSBD DUMP VC SB VSS sg13_hv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u $ 4 units

* ramp capacitors, same oxide as M1
* 30 fingers of 10u/10u give 12.6 pF at 1.25 V, with 0.5 V of overdrive left at ss, -20 C
XCA VSS VA VSS VSS sg13_hv_nmos w=300u l=10u ng=30 as=102p ad=102p ps=620u pd=620u $ C near 12.5 pF
XCB VSS VB VSS VSS sg13_hv_nmos w=300u l=10u ng=30 as=102p ad=102p ps=620u pd=620u $ matched to XCA
.ends
