mocwakeclock reference loop gain
.include cells/wakeclock.spice
VSUPA VDDA 0 {vdd}
VREFR VRS 0 0.12
RREFR VRS VR 10k
VPD PD 0 0
VPDB PDB 0 {vdd}

* reference, core, dump clamp and trim at mid code
XREF VR VG VC D1 D3 D3S BIASP VDDA 0 PD PDB refloop
XCORE VG VC D1C D3C DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
* I1 and I3 sensed at the core's pins, because the extracted core has no schematic device names
VID1 D1 D1C 0
VID3 D3 D3C 0
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP T5 T4 T3 T2 T1 T0 TN5 TN4 TN3 TN2 TN1 TN0 VDDA 0 trimsw
* mirror A onto CA with its precharge on, so that VR1 carries I_A
XRAMP VR1 VA VB DA DB DUMP 0 VDDA 0 VDDA VDDA 0 BIASP VDDA 0 rampsw

* trim code, shifted levels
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
VREF1 VR1S 0 1.35
RREF1 VR1S VR1 10k

* loop opened at the amplifier's input gate
VINJ D3S D3 dc 0 ac 1

.control
set num_threads=1

* Find the operating point by a transient from ramped supplies, as at power-up.
* Newton iteration from a guess lands on a false solution with the amplifier offset by 15 mV.
optran 0 0 0 5n 50u 10u
op

* DC point of the reference at the corner's supply
let vg_v = v(vg)
let vc_v = v(vc)
let d3_v = v(d3)
let i1_na = 1e9*i(vid1)
let i3_na = 1e9*i(vid3)
let dump_v = v(dump)
echo "vg_v = $&vg_v"
echo "vc_v = $&vc_v"
echo "d3_v = $&d3_v"
echo "i1_na = $&i1_na"
echo "i3_na = $&i3_na"
echo "dump_v = $&dump_v"

* loop gain at both ends of the supply range, worst margin kept
set worst = 180
foreach supply 1.4 1.6
  alter vsupa dc = $supply
  alter vpdb dc = $supply
  alter vt5 dc = $supply
  alter vtn4 dc = $supply
  alter vtn3 dc = $supply
  alter vtn2 dc = $supply
  alter vtn1 dc = $supply
  alter vtn0 dc = $supply
  ac dec 40 100 10meg
  let tloop = -v(d3)/v(d3s)
  let tdb = db(tloop)
  let tph = 180/pi*cphase(tloop)
  meas ac f_cross when tdb=0
  meas ac ph_cross find tph when tdb=0
  let margin = 180 + ph_cross
  let fk = f_cross/1000
  echo "supply $supply V: margin $&margin deg, crossover $&fk kHz"
  if margin < $worst
    set worst = $&margin
    set worst_crossover = $&fk
  end
end
echo "phase_margin_deg = $worst"
echo "crossover_khz = $worst_crossover"
.endc
.end
