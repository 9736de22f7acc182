mocwakeclock reference loop gain
.include cells/wakeclock.spice
VSUPA VDDA 0 {vdd}
VREFR VRS 0 0.12
RREFR VRS VR 10k
VPD PD 0 0
VPDB PDB 0 {vdd}

* reference, core, dump clamp and trim at mid code
XREF VR VG D1 D3 D3S BIASP VDDA 0 PD PDB refloop
XCORE VG D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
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
CWVG VG 0 20f
CWD3 D3 0 10f

* loop opened at the amplifier's input gate
VINJ D3S D3 dc 0 ac 1

.control
* Find the operating point by a transient from ramped supplies, as at power-up.
* Newton iteration from a guess lands on a false solution with the amplifier offset by 15 mV.
optran 0 0 0 50n 100u 10u
op

* DC point of the reference
let vg_v = v(vg)
let d3_v = v(d3)
let i1_na = 1e9*@n.xcore.xm1d.nsg13_hv_nmos[ids]
let i3_na = 1e9*@n.xcore.xm3c.nsg13_hv_nmos[ids]
let dump_v = v(dump)
echo "vg_v = $&vg_v"
echo "d3_v = $&d3_v"
echo "i1_na = $&i1_na"
echo "i3_na = $&i3_na"
echo "dump_v = $&dump_v"
ac dec 40 100 10meg
let tloop = -v(d3)/v(d3s)
let tdb = db(tloop)
let tph = 180/pi*cphase(tloop)
meas ac f_cross when tdb=0
meas ac ph_cross find tph when tdb=0
meas ac gain_dc_db find tdb at=100
let pm = 180 + ph_cross
echo "phase_margin_deg = $&pm"
let fk = f_cross/1000
echo "crossover_khz = $&fk"

.endc
.end
