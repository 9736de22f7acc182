mobcore ramp capacitor match

* two cores at the same bias: XA has CA driven and XB has CB driven, so each sees the other ramp node held
VGS vg_src 0 0.95
VCS vc_src 0 1.1
VDS vd_src 0 0.8
VTS vt_src 0 1.0
VRS vr_src 0 1.25
VAS va_src 0 dc 1.25 ac 1
VBS vb_src 0 dc 1.25 ac 1

* core A, every port through a source resistance
RGA vg_src vga 10k
RCA vc_src vca 10k
RD1A vd_src d1a 10k
RD3A vd_src d3a 10k
RDAA vt_src daa 10k
RDBA vt_src dba 10k
RUA vt_src dua 10k
RTA5 vt_src ta5a 10k
RTA4 vt_src ta4a 10k
RTA3 vt_src ta3a 10k
RTA2 vt_src ta2a 10k
RTA1 vt_src ta1a 10k
RTA0 vt_src ta0a 10k
RTB5 vt_src tb5a 10k
RTB4 vt_src tb4a 10k
RTB3 vt_src tb3a 10k
RTB2 vt_src tb2a 10k
RTB1 vt_src tb1a 10k
RTB0 vt_src tb0a 10k
RVAA va_src vaa 1k
RVBA vr_src vba 1k
XA vga vca d1a d3a daa dba ta5a ta4a ta3a ta2a ta1a ta0a tb5a tb4a tb3a tb2a tb1a tb0a dua vaa vba 0 mobcore

* core B
RGB vg_src vgb 10k
RCB vc_src vcb 10k
RD1B vd_src d1b 10k
RD3B vd_src d3b 10k
RDAB vt_src dab 10k
RDBB vt_src dbb 10k
RUB vt_src dub 10k
RTA5B vt_src ta5b 10k
RTA4B vt_src ta4b 10k
RTA3B vt_src ta3b 10k
RTA2B vt_src ta2b 10k
RTA1B vt_src ta1b 10k
RTA0B vt_src ta0b 10k
RTB5B vt_src tb5b 10k
RTB4B vt_src tb4b 10k
RTB3B vt_src tb3b 10k
RTB2B vt_src tb2b 10k
RTB1B vt_src tb1b 10k
RTB0B vt_src tb0b 10k
RVAB vr_src vab 1k
RVBB vb_src vbb 1k
XB vgb vcb d1b d3b dab dbb ta5b ta4b ta3b ta2b ta1b ta0b tb5b tb4b tb3b tb2b tb1b tb0b dub vab vbb 0 mobcore

.control
ac lin 1 100k 100k

* series capacitance seen by each drive at 1.25 V
let za=1/(-i(VAS))
let zb=1/(-i(VBS))
let ca_pf=-1e12/(2*pi*100e3*imag(za))
let cb_pf=-1e12/(2*pi*100e3*imag(zb))
let cap_mismatch_pct=200*abs(ca_pf-cb_pf)/(ca_pf+cb_pf)

echo "mobcore_caps figures"
print ca_pf cb_pf cap_mismatch_pct
.endc

.end
