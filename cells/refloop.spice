* mobility reference loop
.subckt refloop VR VG VC D1 D3 D3S BIASP VDDA VSS PD PDB

* P1:P3 mirror
* 55 um2 gives 0.61 mV sigma of VT a device (4.5 mV um). The loop turns 1 mV between P1 and P3
* into 5.4 % of I_A (1 mV delvto step, tt, schematic), so this pair alone is about 4.6 % sigma.
* A larger pair slows the P path against M3 and costs the phase margin, a narrower one the D1 headroom.
XP1 S1 D1 VDDA VDDA sg13_hv_pmos w=5.5u l=10u ng=1 as=1.87p ad=1.87p ps=11.7u pd=11.7u $ W/L 0.55 keeps VSG low enough for D1 at ss, -20 C, 1.4 V
XP3 S3 D1 VDDA VDDA sg13_hv_pmos w=5.5u l=10u ng=1 as=1.87p ad=1.87p ps=11.7u pd=11.7u $ matched to XP1

* P cascodes
XPC1 D1 VBP S1 VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ wide for a small VSG, short for a small load on D1
XPC3 D3 VBP S3 VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ matched to XPC1

* P cascode bias, one I1 copy
* VBP sits one XPBC VSG below VDDA, which leaves P1 and P3 about 0.2 V of VSD at every supply.
XPBC VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/32 of the cascode density
XNP1 VBP VG NP1 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ M1 finger, four in series for I1
XNP2 NP1 VG NP2 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNP1
XNP3 NP2 VG NP3 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNP1
XNP4 NP3 VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNP1

* N cascode bias, replica fed with 2 I1
* The replica stack runs in triode with its gate on VC and holds NR, and with it every stack drain
* in mobcore, near 0.36 V at every corner and code (refdc). It takes its current from VBP, which comes up with VG.
XPR VC VBP VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XPBC
XCR VC VC NR VSS sg13_hv_nmos w=8u l=5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ density of XMC1 at 2 I1
XR1 NR VC NR1 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight in series, W/L sets NR
XR2 NR1 VC NR2 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR3 NR2 VC NR3 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR4 NR3 VC NR4 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR5 NR4 VC NR5 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR6 NR5 VC NR6 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR7 NR6 VC NR7 VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1
XR8 NR7 VC VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XR1

* loop amplifier drives VG
* D3S is a separate sense pin so that a bench can open the loop at a gate
XAMP VR D3S VG BIASO VDDA VSS PD PDB PRESET PRESETB opamp

* bias branch: one M1 stack into a P unit
XNB1 BIASP VG NB1 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ M1 finger, four in series for I1
XNB2 NB1 VG NB2 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNB1
XNB3 NB2 VG NB3 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNB1
XNB4 NB3 VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XNB1
XPB BIASP BIASP VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ bias unit of the other blocks

* amplifier bias, eight long NMOS in series with gates on PDB
* Independent of the loop, so the amplifier and the preset can lift VG from ground at wake.
XSN1 BIASO PDB NS1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ longest and narrowest, for one bias unit of current
XSN2 NS1 PDB NS2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN3 NS2 PDB NS3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN4 NS3 PDB NS4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN5 NS4 PDB NS5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN6 NS5 PDB NS6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN7 NS6 PDB NS7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XSN8 NS7 PDB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XSN1
XPO BIASO BIASO VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ bias unit

* start-up: D3 held at ground in power-down and while VG is below threshold
* The amplifier then sees D3 below VR and drives VG up, the only way out of the zero state.
XST D3 PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XSDP STD BIASO VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 15 nA, trips near Vth + 0.09 V
XSDN STD VG VSS VSS sg13_hv_nmos w=0.6u l=10u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ long, so the trip lies below VG at every corner
XST2 D3 STD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch

* preset detector: PRESET is high from wake until VG nears its operating level
* An M1 stack on VG against 0.27 of a bias unit trips 0.1 to 0.2 V below the settled VG.
* After the trip the pull-up falls to 0.12 of a unit, so a dip of VG does not restart the preset.
XKDP PRESET BIASO VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.12 of a bias unit
XKDH KH BIASO VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.15 of a bias unit, hysteresis
XKDS PRESET PRESETB KH VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch near VDDA
XKD1 PRESET VG KD1 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ M1 finger, four in series
XKD2 KD1 VG KD2 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XKD1
XKD3 KD2 VG KD3 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XKD1
XKD4 KD3 VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ as XKD1
XKPD PRESET PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds PRESET low in power-down
XKIP PRESETB PRESET VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter, small gate load on PRESET
XKIN PRESETB PRESET VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter

* preset of VG, VC and D1
* Every preset switch sits at a rail. A switch in mid-supply stays off at ss, -20 C, 1.4 V.
* The extra replica leg takes the VC preset current at the replica's density, so VC lands near its level.
XKGP VG BIASO KG VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 16 bias units, charges VG and the Miller capacitor fast
XKGS KG PRESETB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XKCP VC BIASO KC VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 16 bias units into VC
XKCS KC PRESETB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XKR VC VC KR VSS sg13_hv_nmos w=12.8u l=1u ng=2 as=4.35p ad=4.35p ps=27u pd=27u $ XCR density at 16 I1, short for a small load on VC
XKR1 KR VC KR1 VSS sg13_hv_nmos w=2.4u l=10u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u $ replica stack W/L at 16 I1
XKRS KR1 PRESET VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
XKDN D1 VG KS1 VSS sg13_hv_nmos w=0.4u l=10u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u $ about one I1 more, pulls D1 from VDDA
XKDW KS1 PRESET VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch

* power-down
XPD1 VG PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XPD2 D1 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XPD3 BIASP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XPD4 VC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
.ends
