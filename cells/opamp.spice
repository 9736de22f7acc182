* reference loop amplifier
.subckt opamp INP INN OUT VB VDDA VSS PD PDB

* tail, two bias units
XMT TAIL VB VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* PMOS pair at a 0.12 V common mode
* 16 um2 each trades offset against the pole it adds at D3
XMPP X1 INP TAIL VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMPN XD INN TAIL VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* mirror load
XMLD XD XD VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMLO X1 XD VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* second stage, four bias units
* 4x the load density so that X1 sits at the load's VGS with no systematic offset
XMN2 OUT X1 VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMP2 OUT VB VDDA VDDA sg13_hv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=19u pd=19u

* Miller compensation, 1.5 pF MIM
* The 3 pF gate load on VG sets the second pole, so no nulling resistor is needed.
XCC OUT X1 cap_cmim w=30u l=34u

* power-down
XMPD X1 PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
