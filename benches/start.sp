mocwakeclock reference start-up from a supply ramp

* conservative time steps
* With 50 ns steps the PSP models returned NaN at ff, 85 C while the preset detector sat at mid-supply
* during the ramp (doc/failures/reference-ramp-nan.rst).
.options trtol=1
.include cells/wakeclock.spice

* analog supply ramped over 10 us in 0.5 us segments, power-down released
VSUPA VDDA 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
VREFR VRS 0 0.12
RREFR VRS VR 10k
VREF1 VR1S 0 1.35
RREF1 VR1S VR1 10k
* PD is low from the start, so D3 is never reset and the start-up detector alone must act
VPD PD 0 0
BPDB PDB 0 v=v(VDDA)

* reference, core, dump clamp and trim at mid code
XREF VR VG VC D1 D3 D3 BIASP VDDA 0 PD PDB refloop
XCORE VG VC D1C D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB 0 mobcore
* I1 sensed at the core's D1 pin, because the extracted core has no schematic device names
VID1 D1 D1C 0
XTRIM TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DA DB DUMP VDDA 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA 0 trimsw
XRAMP VR1 VA VB DA DB DUMP 0 VDDA 0 VDDA VDDA 0 BIASP VDDA 0 rampsw

.control
save i(vid1) v(vg) v(vdda)

* run the supply ramp from zero
tran 10n 60u 0 10n uic
meas tran ramped avg i(vid1) from=55u to=60u
let full = v(vdda)[length(v(vdda)) - 1]
set full_value = $&full
set ramped_value = $&ramped

* settled loop: full supply from the start, run as long
alter @vsupa[pwl] = [ 0 $full_value 1 $full_value ]
tran 10n 60u 0 10n uic
meas tran settled avg i(vid1) from=55u to=60u
let ratio = $ramped_value/settled
let settled_na = 1e9*settled
let ramped_na = 1e9*$ramped_value
echo "current_ratio = $&ratio"
echo "settled_i1_na = $&settled_na"
echo "ramped_i1_na = $&ramped_na"
.endc
.end
