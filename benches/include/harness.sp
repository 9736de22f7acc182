* whole-circuit harness

* conservative time steps
* The default truncation tolerance lets steps grow into comparator and logic edges, where
* Newton then overshoots and the PSP models return NaN. trtol=1 with a 20 ns step limit ran
* through every corner tried, at about twice the CPU time.
.options trtol=1

* supplies and references, ramped from zero in 5 ns segments
* Runs start from zero with uic. A long first step into a ramp or an edge makes
* Newton overshoot and the kit's PSP models return NaN, and each short segment
* is a breakpoint that keeps that step short.
.param vdda_set={vdd} vddd_set={vddd}
VRAMP RAMP 0 pwl(0 0 5n 0.05 10n 0.1 15n 0.15 20n 0.2 25n 0.25 30n 0.3 35n 0.35
+ 40n 0.4 45n 0.45 50n 0.5 55n 0.55 60n 0.6 65n 0.65 70n 0.7 75n 0.75 80n 0.8
+ 85n 0.85 90n 0.9 95n 0.95 100n 1)
ESUPA VDDAX 0 RAMP 0 {vdda_set}
VSUPA VDDAX VDDA 0
ESUPD VDDDX 0 RAMP 0 {vddd_set}
VSUPD VDDDX VDDD 0

* chip reference through its 10 kOhm output resistance
EREFR VRS 0 RAMP 0 0.12
RREFR VRS VR 10k
EREF1 VR1S 0 RAMP 0 1.35
RREF1 VR1S VR1 10k
EREF2 VR2S 0 RAMP 0 1.15
RREF2 VR2S VR2 10k

* host drive through sg13g2 buffers
* PD falls at tpd in eight 0.25 ns segments.
VPDU PDU 0 pwl(0 {pd0} {tpd} {pd0} {tpd+0.25n} {pd0*0.875} {tpd+0.5n} {pd0*0.75} {tpd+0.75n} {pd0*0.625}
+ {tpd+1n} {pd0*0.5} {tpd+1.25n} {pd0*0.375} {tpd+1.5n} {pd0*0.25} {tpd+1.75n} {pd0*0.125} {tpd+2n} 0)
BPDS PDS 0 v=v(PDU)*v(VDDD)
XBPD PD PDS VDDD 0 sg13g2_buf_1
ET5S T5S 0 RAMP 0 {b5*vddd_set}
ET4S T4S 0 RAMP 0 {b4*vddd_set}
ET3S T3S 0 RAMP 0 {b3*vddd_set}
ET2S T2S 0 RAMP 0 {b2*vddd_set}
ET1S T1S 0 RAMP 0 {b1*vddd_set}
ET0S T0S 0 RAMP 0 {b0*vddd_set}
XBT5 T5 T5S VDDD 0 sg13g2_buf_1
XBT4 T4 T4S VDDD 0 sg13g2_buf_1
XBT3 T3 T3S VDDD 0 sg13g2_buf_1
XBT2 T2 T2S VDDD 0 sg13g2_buf_1
XBT1 T1 T1S VDDD 0 sg13g2_buf_1
XBT0 T0 T0S VDDD 0 sg13g2_buf_1

* device under test
XDUT VDDA VDDD 0 VR VR1 VR2 PD T5 T4 T3 T2 T1 T0 CLK READY mocwakeclock

* host load on CLK and READY
XLCLK CLKH CLK VDDD 0 sg13g2_buf_1
CLCLK CLK 0 20f
XLRDY RDYH READY VDDD 0 sg13g2_buf_1
CLRDY READY 0 20f
