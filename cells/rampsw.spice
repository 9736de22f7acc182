* ramp switches and dump clamp
.subckt rampsw VR1 VA VB DA DB DUMP PRE_AN PRE_BN DIS_AN DIS_A DIS_BN DIS_B BIASP VDDA VSS

* precharge from VR1
* 2u/0.45u gives a few kOhm, well under the 10 kOhm of the reference that feeds VR1
XPRA VA PRE_AN VR1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRB VB PRE_BN VR1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror steering, capacitor or dump
* The switches to the capacitors are small to keep the charge shared at each steering edge under 0.1% of C dV.
* A dump switch gets only DUMP as gate drive (0.77 V at code 0, ff, 85 C) with its well up to 0.83 V above,
* so it runs in weak inversion. At 1u it passed 91 nA of the idle mirror's 330 nA and DB collapsed. At 8u the
* drop stays under 40 mV at every corner, for about 4 fF more on DA and DB.
XSAC VA DIS_AN DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong gate drive from VA near 1.3 V
XSAD DUMP DIS_A DA VDDA sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ passes 3 I1 at 38 mV with DUMP at 0.77 V, 6u drops 76 mV
XSBC VB DIS_BN DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSAC
XSBD DUMP DIS_B DB VDDA sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as XSAD

* dump source, eight bias units
* 8 I1 exceeds the largest dump load (one mirror and the unused trim units, under 7 I1).
XDS DUMP BIASP VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8 as=5.44p ad=5.44p ps=38u pd=38u

* dump clamp, one long NMOS diode
* Sets DUMP one VGS above ground, near 1 V, so it does not follow VDDA.
XDC DUMP DUMP VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
.ends
