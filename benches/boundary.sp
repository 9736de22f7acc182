boundary: co-simulation bridges, kit cells, level shifters and sense lines
.include benches/cosim/bridges.sp

* step control of the co-simulated whole-circuit runs: the default charge
* tolerance and a 20 ns step limit (CHARGE_TOLERANCE and STEP_LIMIT in
* python/mocwakeclock/spicerun.py)
.options chgtol=1e-14

* supplies ramped from zero in 5 ns segments
* The pattern holds both lanes low until 1 us, as PD holds the sequencer while
* the supplies come up, and the checker ignores the lanes until then.
VRAMP RAMP 0 pwl(0 0 5n 0.05 10n 0.1 15n 0.15 20n 0.2 25n 0.25 30n 0.3 35n 0.35
+ 40n 0.4 45n 0.45 50n 0.5 55n 0.55 60n 0.6 65n 0.65 70n 0.7 75n 0.75 80n 0.8
+ 85n 0.85 90n 0.9 95n 0.95 100n 1)
ESUPA VDDAX 0 RAMP 0 {vdd}
VSUPA VDDAX VDDA 0
ESUPD VDDDX 0 RAMP 0 {vddd}
VSUPD VDDDX VDDD 0

* pattern source and checker
* Each lane toggles 100 to 400 ns after its last edge, drawn in ps and apart
* from the other lane, so that edges meet every state of the step control and
* now and then overlap. An echo later than bound_ns counts as lost.
* The output delay of d_cosim is set above the 20 ns step limit, and the
* checker takes it off each echo. With delay=1p, an edge inside a step makes
* d_cosim cut that step back, and when the shorter step then fails its
* truncation test, ngspice accepts a time before the edge that Icarus has
* already passed and prints "time reversal" errors.
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/boundary_pattern.vvp"
+ "+start_ns=1000" "+stop_ns=121000" "+latency_ns=50" "+bound_ns=50" "+gap_min_ns=100" "+gap_max_ns=400"]
+ delay=50n
APAT [d_echo1 d_echo0] [d_send1 d_send0] pattern
AOUT [d_send1 d_send0] [SEND1 SEND0] seq_out
AIN [ECHO1 ECHO0] [d_echo1 d_echo0] seq_in

* lane 0, logic to VDDA and back
XOB0 IN0 SEND0 VDDD 0 sg13g2_buf_1
XDET VDDD det VDDA 0 vdddabsent
XLS0 IN0 OUT0 OUTB0 det VDDD VDDA 0 lshift
CSW0 OUT0 0 25f
CSWB0 OUTB0 0 25f
XSN0 OUT0 SENSED0 VDDD 0 sense
CWS0 SENSED0 0 10f
XIN0 ECHO0 SENSED0 VDDD 0 sg13g2_inv_1

* lane 1
XOB1 IN1 SEND1 VDDD 0 sg13g2_buf_1
XLS1 IN1 OUT1 OUTB1 det VDDD VDDA 0 lshift
CSW1 OUT1 0 25f
CSWB1 OUTB1 0 25f
XSN1 OUT1 SENSED1 VDDD 0 sense
CWS1 SENSED1 0 10f
XIN1 ECHO1 SENSED1 VDDD 0 sg13g2_inv_1

.control
* Keep trtol for the analog circuit. Without xtrtol the code models cut it to 1.
set xtrtol=7
save v(vdda) v(out0) v(out1)

echo "boundary: running to 121.2 us (supplies up at 0.1 us, edges from 1 us to 121 us)"
rusage cputime
tran 5n 121.2u 0 20n uic
rusage cputime

* Read the checker's counts, written when the pattern ends
echo "boundary: reading the checker's counts"
source boundary_counts.sp

* Count the edges that reach the shifter outputs after the start
let half = v(vdda)[length(v(vdda)) - 1] / 2
let points = length(time)
let window = time[1, points - 1] gt 1u
let high0 = v(out0) gt half
let high1 = v(out1) gt half
let edges0 = mean(abs(high0[1, points - 1] - high0[0, points - 2]) * window) * (points - 1)
let edges1 = mean(abs(high1[1, points - 1] - high1[0, points - 2]) * window) * (points - 1)
let edges_shifted = edges0 + edges1

* Read the CPU time of the process, which includes the Icarus thread, because
* rusage only prints it
let user_ticks = `cut -d " " -f 14 /proc/$$/stat`
let system_ticks = `cut -d " " -f 15 /proc/$$/stat`
let cpu_s = (user_ticks + system_ticks) / 100

echo "edges_sent = $&edges_sent"
echo "edges_received = $&edges_received"
echo "edges_shifted = $&edges_shifted"
echo "edges_lost = $&edges_lost"
echo "edges_extra = $&edges_extra"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "steps = $&points"
echo "cpu_s = $&cpu_s"
.endc

.end
