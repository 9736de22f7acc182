lshift testbench

* feed each shifter from its own VDDA source and remove VDDD at 2 us
VANA1 vdda1 0 {vdd}
VANA2 vdda2 0 {vdd}
VLOG vddd 0 pwl(0 {vddd} 2u {vddd} 2.1u 0)

* drive the inputs through kit buffers
VSTIM1 a1 0 pwl(0 0 0.5u 0 0.502u {vddd} 1u {vddd} 1.002u 0)
VSTIM2 a2 0 pwl(0 0 0.2u 0 0.202u {vddd})
XBUF1 in1 a1 vddd 0 sg13g2_buf_1
XBUF2 in2 a2 vddd 0 sg13g2_buf_1

* place the shifters and their shared VDDD-absent detector, on a supply of its own
VANA4 vdda4 0 {vdd}
XDET vddd det vdda4 0 vdddabsent
XLS1 in1 out1 outb1 det vddd vdda1 0 lshift
XLS2 in2 out2 outb2 det vddd vdda2 0 lshift

* the latch-only trim shifter, loaded as trim bit 5 with its two switch gates
* a side (4 um each, the widest) and its wire
VANA5 vdda5 0 {vdd}
XLS3 in1 out3 outb3 det vddd vdda5 0 lshiftstatic
XLS4 in2 out4 outb4 det vddd vdda5 0 lshiftstatic
XGA3 vdda5 out3 vdda5 vdda5 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGB3 vdda5 out3 vdda5 vdda5 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGA3B vdda5 outb3 vdda5 vdda5 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGB3B vdda5 outb3 vdda5 vdda5 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGA4 vdda5 out4 vdda5 vdda5 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGB4 vdda5 out4 vdda5 vdda5 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGA4B vdda5 outb4 vdda5 vdda5 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGB4B vdda5 outb4 vdda5 vdda5 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
CW5 out3 0 20f
CW6 outb3 0 20f
CW7 out4 0 20f
CW8 outb4 0 20f

* load XLS1 with a chopmux and wire, XLS2 with wire
VANA3 vdda3 0 {vdd}
XMUX va vb vr2 inp inn out1 outb1 vdda3 0 chopmux
VVA va_src 0 1.25
VVB vb_src 0 1.25
VVR vr2_src 0 1.15
RVA va_src va 10k
RVB vb_src vb 10k
RVR vr2_src vr2 10k
CINP inp 0 20f
CINN inn 0 20f
CW1 out1 0 25f
CW2 outb1 0 25f
CW3 out2 0 30f
CW4 outb2 0 30f

.control
tran 0.2n 3.1u

* measure the delays at half supply
let half_d=v(vddd)[0]/2
let half_a=v(vdda1)[0]/2
meas tran in_rise when v(in1)=$&half_d rise=1
meas tran in_fall when v(in1)=$&half_d fall=1
meas tran out_rise when v(out1)=$&half_a rise=1
meas tran out_fall when v(out1)=$&half_a fall=1
meas tran outb_fall when v(outb1)=$&half_a fall=1
meas tran outb_rise when v(outb1)=$&half_a rise=1
let rise_out=(out_rise-in_rise)*1e9
let rise_outb=(outb_fall-in_rise)*1e9
let fall_out=(out_fall-in_fall)*1e9
let fall_outb=(outb_rise-in_fall)*1e9
let delay_rise_ns=(rise_out gt rise_outb)*rise_out+(rise_out le rise_outb)*rise_outb
let delay_fall_ns=(fall_out gt fall_outb)*fall_out+(fall_out le fall_outb)*fall_outb

* the same for the latch-only shifter, its slower edge at half VDDA
meas tran st_rise when v(out3)=$&half_a rise=1
meas tran st_fall when v(out3)=$&half_a fall=1
meas tran stb_fall when v(outb3)=$&half_a fall=1
meas tran stb_rise when v(outb3)=$&half_a rise=1
let st_rise_out=(st_rise-in_rise)*1e9
let st_rise_outb=(stb_fall-in_rise)*1e9
let st_fall_out=(st_fall-in_fall)*1e9
let st_fall_outb=(stb_rise-in_fall)*1e9
let static_delay_rise_ns=(st_rise_out gt st_rise_outb)*st_rise_out+(st_rise_out le st_rise_outb)*st_rise_outb
let static_delay_fall_ns=(st_fall_out gt st_fall_outb)*st_fall_out+(st_fall_out le st_fall_outb)*st_fall_outb

* average the static VDDA current of XLS1 in both states
meas tran i_high avg i(VANA1) from=0.8u to=0.98u
meas tran i_low avg i(VANA1) from=1.6u to=1.98u
let idda_high_na=-i_high*1e9
let idda_low_na=-i_low*1e9
let idda_na=(idda_high_na gt idda_low_na)*idda_high_na+(idda_high_na le idda_low_na)*idda_low_na
meas tran i_det avg i(VANA4) from=1.6u to=1.98u
let idda_det_na=-i_det*1e9

* read the outputs 1 us after VDDD is gone
meas tran safe_out_from_low find v(out1) at=3.1u
meas tran safe_out_from_high find v(out2) at=3.1u
meas tran safe_outb_from_low find v(outb1) at=3.1u
meas tran safe_outb_from_high find v(outb2) at=3.1u
meas tran static_safe_out_from_low find v(out3) at=3.1u
meas tran static_safe_out_from_high find v(out4) at=3.1u

echo "lshift figures"
print delay_rise_ns delay_fall_ns idda_na idda_high_na idda_low_na
print safe_out_from_low safe_out_from_high safe_outb_from_low safe_outb_from_high
print static_delay_rise_ns static_delay_fall_ns static_safe_out_from_low static_safe_out_from_high idda_det_na
.endc

.end
