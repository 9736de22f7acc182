* mobility core
.subckt mobcore VG D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB VSS

* reference pair, unit 1.6u/10u
* 4 units in series: W/L of 0.04 puts I1 near 125 nA at Vov 0.3 V
XM1A D1 VG N1A VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM1B N1A VG N1B VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM1C N1B VG N1C VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM1D N1C VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
* 3 units in series: a = 4/3 keeps the loop clear of its lower root
XM3A D3 VG N3A VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM3B N3A VG N3B VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XM3C N3B VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u

* discharge mirror A: three M1 stacks in parallel, 3 I1
XMAA DA VG NAA VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMAB NAA VG NAB VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMAC NAB VG NAC VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMAD NAC VG VSS VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u

* trim source A: two M1 stacks, 2 I1 split into 71 units
XTAA SA VG NTAA VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTAB NTAA VG NTAB VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTAC NTAB VG NTAC VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTAD NTAC VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u

* splitter A, unit 2u/5u, gates on DUMP
* Common gate and source make the split follow unit count, with short channels that fill fast.
XSA5 TA5 DUMP SA VSS sg13_hv_nmos w=64u l=5u ng=32 as=21.8p ad=21.8p ps=152u pd=152u
XSA4 TA4 DUMP SA VSS sg13_hv_nmos w=32u l=5u ng=16 as=10.9p ad=10.9p ps=76u pd=76u
XSA3 TA3 DUMP SA VSS sg13_hv_nmos w=16u l=5u ng=8 as=5.44p ad=5.44p ps=38u pd=38u
XSA2 TA2 DUMP SA VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
XSA1 TA1 DUMP SA VSS sg13_hv_nmos w=4u l=5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XSA0 TA0 DUMP SA VSS sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* 4 units always to DA: sets f(32) near 4 I1
XSAF DA DUMP SA VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
* 4 units always to DUMP: sets the step
XSAD DUMP DUMP SA VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u

* discharge mirror B
XMBA DB VG NBA VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMBB NBA VG NBB VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMBC NBB VG NBC VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u
XMBD NBC VG VSS VSS sg13_hv_nmos w=4.8u l=10u ng=3 as=1.63p ad=1.63p ps=10.4u pd=10.4u

* trim source B
XTBA SB VG NTBA VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTBB NTBA VG NTBB VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTBC NTBB VG NTBC VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u
XTBD NTBC VG VSS VSS sg13_hv_nmos w=3.2u l=10u ng=2 as=1.09p ad=1.09p ps=7.2u pd=7.2u

* splitter B
XSB5 TB5 DUMP SB VSS sg13_hv_nmos w=64u l=5u ng=32 as=21.8p ad=21.8p ps=152u pd=152u
XSB4 TB4 DUMP SB VSS sg13_hv_nmos w=32u l=5u ng=16 as=10.9p ad=10.9p ps=76u pd=76u
XSB3 TB3 DUMP SB VSS sg13_hv_nmos w=16u l=5u ng=8 as=5.44p ad=5.44p ps=38u pd=38u
XSB2 TB2 DUMP SB VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
XSB1 TB1 DUMP SB VSS sg13_hv_nmos w=4u l=5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
XSB0 TB0 DUMP SB VSS sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSBF DB DUMP SB VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
XSBD DUMP DUMP SB VSS sg13_hv_nmos w=8u l=5u ng=4 as=2.72p ad=2.72p ps=19u pd=19u

* ramp capacitors, same oxide as M1
* 30 fingers of 10u/10u give 12.6 pF at 1.25 V, with 0.5 V of overdrive left at ss, -20 C
XCA VSS VA VSS VSS sg13_hv_nmos w=300u l=10u ng=30 as=102p ad=102p ps=620u pd=620u
XCB VSS VB VSS VSS sg13_hv_nmos w=300u l=10u ng=30 as=102p ad=102p ps=620u pd=620u
.ends
