mocwakeclock period jitter estimate
.include benches/include/cmp_setup.sp

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the jitter is estimated from the comparator's input noise
* at balance: each period holds two independent crossings of a ramp whose
* slope is (V_r1 - V_r2) over a half period, 0.2 V in 5 us.
.control
* estimate the input noise from .noise at balance with both inputs at V_r2
alter @VPDL[pwl]=[ 0 0 1 0 ]
alter @VRA[pwl]=[ 0 1.15 1 1.15 ]
op
ac dec 20 10 1g
let gain=abs(v(xcmp.load_n)-v(xcmp.load_p))
let gain_dc=gain[0]
set gain_dc_value=$&gain_dc
noise v(xcmp.load_n,xcmp.load_p) VRA dec 20 10 1g
let noise_rms_mv_estimate=onoise_total/$gain_dc_value*1e3
let slope = 0.2/5e-6
let crossing_ns = 1e9*noise_rms_mv_estimate*1e-3/slope
let period_rms_ns = sqrt(2)*crossing_ns
echo "noise_rms_mv_estimate = $&noise_rms_mv_estimate"
echo "period_rms_ns = $&period_rms_ns"
.endc

.end
