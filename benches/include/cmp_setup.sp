* comparator path testbench

* feed the comparator from its own supply sources
VANA vdda 0 {vdd}
VCMPA vdda_cmp 0 {vdd}
VREFA vdda_ref 0 {vdd}
VLOG vddd 0 {vddd}
VCMPD vddd_cmp 0 {vddd}

* make BIASP with a reference unit whose current follows mobility
XPU biasp biasp vdda_ref vdda_ref sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference PMOS unit
BREF biasp 0 i=125n*pow((temper+273.15)/300.15,-1.5)

* drive V_r2 through the reference output resistance
VR2S vr2_src 0 1.15
RR2 vr2_src vr2 10k

* ramp the 12.5 pF capacitors down from V_r1 at 40 mV/us
VRA va_src 0 pwl(0 1.35 4u 1.35 9.5u 1.13) ac 1
VRB vb_src 0 pwl(0 1.35 9.3u 1.35 14.8u 1.13)
RRA va_src va 10k
RRB vb_src vb 10k
CCA va 0 12.5p
CCB vb 0 12.5p

* release power-down at 2 us and swap the multiplexer at 9.3 us
* SELB rises 10 ns before SEL falls, so the PMOS switches break before they make.
VPDL pd_a 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
VSELBL selb_a 0 pwl(0 0 9.3u 0 9.302u {vddd})
VSELL sel_a 0 pwl(0 {vddd} 9.31u {vddd} 9.312u 0)
XBPD pd_l pd_a vddd 0 sg13g2_buf_1
XBSEL sel_l sel_a vddd 0 sg13g2_buf_1
XBSELB selb_l selb_a vddd 0 sg13g2_buf_1

* shift the controls to VDDA
XDET vddd det vdda 0 vdddabsent
XLPD pd_l pd pdb det vddd vdda 0 lshift
XLSEL sel_l sel sel_unused det vddd vdda 0 lshift
XLSELB selb_l selb selb_unused det vddd vdda 0 lshift
CWPD pd 0 20f
CWPDB pdb 0 20f
CWSEL sel 0 25f
CWSELB selb 0 25f
CWU1 sel_unused 0 25f
CWU2 selb_unused 0 25f

* place the multiplexer and the comparator
XMUX va vb vr2 inp inn sel selb vdda 0 chopmux
XCMP inp inn cmp biasp vdda_cmp vddd_cmp 0 pd pdb comparator

* load CMP with a sequencer input and wire
XLOAD cmp_buf cmp vddd 0 sg13g2_buf_1
CWCMP cmp 0 10f

