mocwakeclock reference wake-up from power-down

* conservative time steps, as in the whole-circuit harness (doc/failures/reference-ramp-nan.rst)
.options trtol=1

* supplies ramped from zero with PD held high, PD released at 5 us
VSUPA VDDA 0 pwl(0 0 2u {vdd})
VSUPD VDDD 0 pwl(0 0 2u {vddd})

* chip references through their output resistance
VREFR VRS 0 pwl(0 0 2u 0.12)
RREFR VRS VR 10k
VREF1 VR1S 0 pwl(0 0 2u 1.35)
RREF1 VR1S VR1 10k

* host PD on VDDD, falling at 5 us in eight 0.25 ns segments, through 2 kOhm into the level shifter
VPDU PDU 0 pwl(0 1 5u 1 {5u+0.25n} 0.875 {5u+0.5n} 0.75 {5u+0.75n} 0.625
+ {5u+1n} 0.5 {5u+1.25n} 0.375 {5u+1.5n} 0.25 {5u+1.75n} 0.125 {5u+2n} 0)
BPDS PDS 0 v=v(PDU)*v(VDDD)
RPDS PDS PDA 2k
XDET VDDD det VDDA 0 vdddabsent
XLPD PDA PD PDB det VDDD VDDA 0 lshift

* reference, core, trim at mid code and ramp switches
XREF VR VG VC D1 D3 D3 BIASP VDDA 0 PD PDB refloop
XCORE VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP VDDA 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA 0 trimsw
* mirror A onto CA with its precharge on, so that VR1 carries I_A, and mirror B to DUMP
XRAMP VR1 VA VB DA DB DUMP 0 VDDA 0 VDDA VDDA 0 BIASP VDDA 0 rampsw

* wire estimates, PD and PDB also reach the comparator
CWVG VG 0 20f
CWVC VC 0 20f
CWD1 D1 0 10f
CWD3 D3 0 10f
CWDA DA 0 15f
CWDB DB 0 15f
CWDU DUMP 0 30f
CWBP BIASP 0 20f
CWPD PD 0 30f
CWPB PDB 0 30f

.control
set num_threads=1
save v(vg) v(vc) v(d3) i(vref1) i(vsupa) v(xref.preset) v(vdda)

* run from zero supplies, steps at most 10 ns as in start and the whole-circuit
* decks, so that a step never spans the preset switches turning off
* (doc/failures/reference-ramp-nan.rst)
tran 10n 100u 0 10n uic

* settled values over the last 5 us, and proof that they have stopped moving
meas tran ia_end avg i(vref1) from=95u to=100u
meas tran ia_before avg i(vref1) from=90u to=95u
meas tran vg_end avg v(vg) from=95u to=100u
let ia_final_drift_pct = 100*abs(ia_before/ia_end - 1)

* analog supply current in power-down, before the release
meas tran pd_current avg i(vsupa) from=3u to=4.9u
let pd_idda_na = -1e9*pd_current

* VG overshoot after PD release
meas tran vg_peak max v(vg) from=5u to=100u
let vg_overshoot_pct = 100*(vg_peak/vg_end - 1)

* end of the preset, last fall of PRESET through half the supply
let preset_level = v(xref.preset) - 0.5*v(vdda)
meas tran t_preset when preset_level=0 fall=last
let preset_us = (t_preset - 5u)*1e6

* I_A settling to 0.25 %, last crossing of the band
let error_pct = 100*abs(i(vref1)/ia_end - 1)
meas tran t_settle when error_pct=0.25 cross=last
let ia_settle_us = (t_settle - 5u)*1e6

* A run that ends while I_A still moves proves no settling time, so it reports the whole run.
if ia_final_drift_pct > 0.02
  echo "I_A still moves by $&ia_final_drift_pct % over the last 10 us"
  let ia_settle_us = 95
end
let ia_na = -1e9*ia_end
echo "pd_idda_na = $&pd_idda_na"
echo "vg_final_v = $&vg_end"
echo "ia_na = $&ia_na"
echo "ia_final_drift_pct = $&ia_final_drift_pct"
echo "vg_overshoot_pct = $&vg_overshoot_pct"
echo "preset_us = $&preset_us"
echo "ia_settle_us = $&ia_settle_us"
.endc
.end
