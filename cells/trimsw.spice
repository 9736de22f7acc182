* trim steering
.subckt trimsw TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP T5 T4 T3 T2 T1 T0 TN5 TN4 TN3 TN2 TN1 TN0 VDDA VSS

* one PMOS pair a bit and mirror
* Minimum-length 1u switches: bit 5 carries about 120 nA, so the drop stays under a millivolt.
* At code 0 and ff, 85 C DUMP sits near 0.77 V (refdc, fast), where a 1u switch to DUMP no longer passes bit 5 or 4
* without pulling its splitter drain into triode, so those two are wider.
XSA5ON TA5 TN5 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA5OFF TA5 T5 DUMP VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes bit 5 with DUMP at 0.77 V
XSA4ON TA4 TN4 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA4OFF TA4 T4 DUMP VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes bit 4 with DUMP at 0.77 V
XSA3ON TA3 TN3 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA3OFF TA3 T3 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2ON TA2 TN2 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2OFF TA2 T2 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA1ON TA1 TN1 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA1OFF TA1 T1 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA0ON TA0 TN0 DA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA0OFF TA0 T0 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB5ON TB5 TN5 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB5OFF TB5 T5 DUMP VDDA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes bit 5 with DUMP at 0.77 V
XSB4ON TB4 TN4 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB4OFF TB4 T4 DUMP VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes bit 4 with DUMP at 0.77 V
XSB3ON TB3 TN3 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB3OFF TB3 T3 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2ON TB2 TN2 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2OFF TB2 T2 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1ON TB1 TN1 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1OFF TB1 T1 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB0ON TB0 TN0 DB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB0OFF TB0 T0 DUMP VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
