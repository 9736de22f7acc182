* reference loop amplifier
.subckt opamp INP INN OUT VB VDDA VSS PD PDB PRESET PRESETB

* tail, two bias units
XMT TAIL VB VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ two bias units

* PMOS pair at a 0.12 V common mode
* 60 um2 a device gives 0.58 mV sigma of VT (4.5 mV um), 0.82 mV for the pair.
XMPP X1 INP TAIL VDDA sg13_hv_pmos w=20u l=3u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ weak inversion for a high gm, 60 um2 for offset
XMPN XD INN TAIL VDDA sg13_hv_pmos w=20u l=3u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ matched to XMPP

* mirror load, five 4u/10u in series
* W/L 0.08 puts the load's gm near 0.38 of the pair's, and 200 um2 a device (7 mV um) leaves 0.29 mV of
* offset from the load, 0.87 mV in all. A larger load slows the mirror node and costs the phase margin.
XMLD1 XD XD LD1 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong inversion for a low gm
XMLD2 LD1 XD LD2 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLD1
XMLD3 LD2 XD LD3 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLD1
XMLD4 LD3 XD LD4 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLD1
XMLD5 LD4 XD VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLD1
XMLO1 X1 XD LO1 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMLD1
XMLO2 LO1 XD LO2 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLO1
XMLO3 LO2 XD LO3 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLO1
XMLO4 LO3 XD LO4 VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLO1
XMLO5 LO4 XD VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMLO1

* second stage, four bias units
* A weak-inversion XMN2 keeps the second pole and the Miller zero above the crossover. Its VGS lies below
* the load's, and the first stage's gain reduces the difference to about 0.15 mV of systematic offset (loop, tt).
XMN2 OUT X1 VSS VSS sg13_hv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ W/L 4 for a high gm
XMP2 OUT VB VDDA VDDA sg13_hv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u $ four bias units

* Miller compensation, 4.5 pF MIM
* Sized with the 3 pF gate load on VG for about 54 degrees at ff, 85 C, 1.6 V (loop, fast).
XCC OUT X1 cap_cmim w=55u l=55u $ crossover near 40 kHz, below the mirror and P-path poles

* preset: X1 held at the operating level of XMN2
* While PRESET is high a copy of the output stage, diode-connected on X1, sets X1 where XMN2 sinks what XMP2
* sources. VG then follows the preset current alone, and the Miller capacitor ends the preset charged near its
* settled voltage. Both switches sit at a rail.
XRS RS PRESETB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XRP X1 VB RS VDDA sg13_hv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u $ copy of XMP2
XRN X1 X1 RN VSS sg13_hv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ copy of XMN2
XRNS RN PRESET VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch

* power-down
XMPD X1 PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
.ends
