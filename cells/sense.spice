* Switch-level sense, VDDA to VDDD

.subckt sense IN OUT VDDD VSS
XP OUT IN VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ thick oxide takes the VDDA-level gate, 1.08 V of drive at slow
XN OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one gate load on the shifter output
CWO OUT VSS 3f $ wire estimate, line to the sequencer
.ends sense
