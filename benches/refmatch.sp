mocwakeclock reference mismatch and its drift over temperature

* conservative time steps, as in the whole-circuit harness (doc/failures/reference-ramp-nan.rst)
.options trtol=1

* supply, chip references through their output resistance
VSUPA VDDA 0 {vdd}
VREFR VRS 0 0.12
RREFR VRS VR 10k
VREF1 VR1S 0 1.35
RREF1 VR1S VR1 10k
VPD PD 0 0
VPDB PDB 0 {vdd}

* reference, core, trim at mid code and ramp switches
XREF VR VG VC D1 D3 D3 BIASP VDDA 0 PD PDB refloop
XCORE VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP T5 T4 T3 T2 T1 T0 TN5 TN4 TN3 TN2 TN1 TN0 VDDA 0 trimsw
* mirror A onto CA with its precharge on, so that VR1 carries I_A, and mirror B to DUMP
XRAMP VR1 VA VB DA DB DUMP 0 VDDA 0 VDDA VDDA 0 BIASP VDDA 0 rampsw
VT5 T5 0 {vdd}
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VTN5 TN5 0 0
VTN4 TN4 0 {vdd}
VTN3 TN3 0 {vdd}
VTN2 TN2 0 {vdd}
VTN1 TN1 0 {vdd}
VTN0 TN0 0 {vdd}

* wire estimates
CWVG VG 0 20f
CWVC VC 0 20f
CWD1 D1 0 10f
CWD3 D3 0 10f
CWDA DA 0 15f
CWDB DB 0 15f
CWDU DUMP 0 30f

.control
set num_threads=1

* Take each operating point by a transient from ramped supplies.
* Newton iteration from a guess lands on a false solution of the loop.
optran 0 0 0 5n 40u 8u

* I_A of this sample at -20, 27 and 85 C, amplifier offset at 27 C
option temp=27
op
let value = -i(vref1)
set sample_27 = $&value
let value = v(d3) - v(vr)
set sample_offset = $&value
let value = abs(@n.xcore.xm11.nsg13_hv_nmos[delvto]) + abs(@n.xcore.xm11.nsg13_hv_nmos[factuo] - 1)
set drawn = $&value
option temp=-20
op
let value = -i(vref1)
set sample_cold = $&value
option temp=85
op
let value = -i(vref1)
set sample_hot = $&value

* I_A of this sample at code 31 and 27 C, for the step across the major carry
option temp=27
let value = v(vdda)
set high = $&value
alter vt5 dc = 0
alter vtn5 dc = $high
foreach bit 4 3 2 1 0
  alter vt$bit dc = $high
  alter vtn$bit dc = 0
end
op
let value = -i(vref1)
set sample_31 = $&value
alter vt5 dc = $high
alter vtn5 dc = 0
foreach bit 4 3 2 1 0
  alter vt$bit dc = 0
  alter vtn$bit dc = $high
end

* the same three points with the mismatch coefficients cleared
* A run without mismatch has nothing to clear, and its drift is zero by definition.
set nominal_27 = $sample_27
set nominal_cold = $sample_cold
set nominal_hot = $sample_hot
set nominal_offset = $sample_offset
if $drawn > 0
  alterparam sg13g2_hv_nmos_delvto_mm = 0
  alterparam sg13g2_hv_nmos_factuo_mm = 0
  alterparam sg13g2_hv_nmos_dw_mm = 0
  alterparam sg13g2_hv_nmos_dl_mm = 0
  alterparam sg13g2_hv_pmos_delvto_mm = 0
  alterparam sg13g2_hv_pmos_factuo_mm = 0
  alterparam sg13g2_hv_pmos_dw_mm = 0
  alterparam sg13g2_hv_pmos_dl_mm = 0
  reset
  optran 0 0 0 5n 40u 8u
  option temp=27
  op
  let value = -i(vref1)
  set nominal_27 = $&value
  let value = v(d3) - v(vr)
  set nominal_offset = $&value
  option temp=-20
  op
  let value = -i(vref1)
  set nominal_cold = $&value
  option temp=85
  op
  let value = -i(vref1)
  set nominal_hot = $&value
end

* figures
let ia_na = 1e9*$sample_27
let ia_error_pct = 100*($sample_27/$nominal_27 - 1)
let drift_cold_pct = 100*abs(($sample_cold/$sample_27)/($nominal_cold/$nominal_27) - 1)
let drift_hot_pct = 100*abs(($sample_hot/$sample_27)/($nominal_hot/$nominal_27) - 1)
let drift_pct = drift_cold_pct
if drift_hot_pct > drift_cold_pct
  let drift_pct = drift_hot_pct
end
let opamp_offset_mv = 1000*($sample_offset - $nominal_offset)
let carry_step_pct = 100*($sample_27/$sample_31 - 1)
echo "ia_na = $&ia_na"
echo "ia_error_pct = $&ia_error_pct"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "drift_pct = $&drift_pct"
echo "opamp_offset_mv = $&opamp_offset_mv"
echo "carry_step_pct = $&carry_step_pct"
.endc
.end
