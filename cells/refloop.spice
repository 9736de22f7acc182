* mobility reference loop
.subckt refloop VR VG D1 D3 D3S BIASP VDDA VSS PD PDB

* P1:P3 mirror, unit 2u/8u
XP1 S1 D1 VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XP3 S3 D1 VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* cascodes with gates on VSS
* Both P drains then sit one cascode VSG above ground, equal and independent of VDDA.
XPC1 D1 VSS S1 VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPC3 D3 VSS S3 VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* loop amplifier drives VG
* D3S is a separate sense pin so that a bench can open the loop at a gate
XAMP VR D3S VG BIASO VDDA VSS PD PDB opamp

* bias branch: one M1 stack into a P unit
* Kept apart from D1 so that the bias copies load no node of the loop.
XNB1 BIASP VG NB1 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XNB2 NB1 VG NB2 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XNB3 NB2 VG NB3 VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XNB4 NB3 VG VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XPB BIASP BIASP VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* amplifier bias, eight 0.3u/10u in series with gates on PDB
* Independent of the loop, so the amplifier can lift VG from ground at wake. About 110 nA at tt.
XSN1 BIASO PDB NS1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN2 NS1 PDB NS2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN3 NS2 PDB NS3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN4 NS3 PDB NS4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN5 NS4 PDB NS5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN6 NS5 PDB NS6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN7 NS6 PDB NS7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN8 NS7 PDB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPO BIASO BIASO VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* start-up: D3 held at ground in power-down
* The amplifier then sees D3 below VR at wake and drives VG up, the only way out of the zero state.
XST D3 PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up: D3 also pulled to ground while VG sits below threshold
* About 15 nA from BIASO against a 0.6u/10u NMOS on VG trips near Vth + 0.09 V, below VG at every corner.
XSDP STD BIASO VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSDN STD VG VSS VSS sg13_hv_nmos w=0.6u l=10u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XST2 D3 STD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
XPD1 VG PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2 D1 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD3 BIASP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
