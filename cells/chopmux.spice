* Chopping input multiplexer

.subckt chopmux VA VB VR2 INP INN SEL SELB VDDA VSS

* INP from VA while SEL is high
XPA INP SELB VA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries the 1.1 to 1.4 V signal, small for low injection
XNA INP SEL VA VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, offsets the PMOS injection

* INP from VR2 while SEL is low
XPC INP SEL VR2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XPA
XNC INP SELB VR2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XNA

* INN from VR2 while SEL is high
XPD INN SELB VR2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XPA
XND INN SEL VR2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XNA

* INN from VB while SEL is low
XPB INN SEL VB VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XPA
XNB INN SELB VB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XNA

* wire estimates
CWA VA VSS 5f $ wire estimate, line from the capacitor array
CWB VB VSS 5f $ wire estimate, line from the capacitor array
CWR VR2 VSS 5f $ wire estimate, reference line
CWP INP VSS 2f $ wire estimate
CWN INN VSS 2f $ wire estimate
CWS SEL VSS 3f $ wire estimate
CWT SELB VSS 3f $ wire estimate

.ends chopmux
