* whole-circuit harness

* truncation error on small nodes
* With the default chgtol of 1e-14 C the step control ignores the charge of
* comparator and logic nodes, so a 5 to 20 ns step runs into the comparator's
* decision and Newton overshoots through the logic behind it. The kit's PSP
* models then return NaN, from which ngspice does not recover (see
* doc/failures/whole-circuit-nan.rst).
.options chgtol=1e-16
* A deck with the sequencer in co-simulation sets the default 1e-14 C again
* after this file (CHARGE_TOLERANCE in python/mocwakeclock/spicerun.py).

* The decks limit the step to 20 ns (whole-circuit-nan.rst).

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

* host logic supply, apart from the IP's VDDD so that the host cells' own
* leakage is not counted in the IP's logic current
EHOST HOST 0 RAMP 0 {vddd_set}

* host drive through sg13g2 buffers
* PD falls at tpd in eight 0.25 ns segments.
VPDU PDU 0 pwl(0 {pd0} {tpd} {pd0} {tpd+0.25n} {pd0*0.875} {tpd+0.5n} {pd0*0.75} {tpd+0.75n} {pd0*0.625}
+ {tpd+1n} {pd0*0.5} {tpd+1.25n} {pd0*0.375} {tpd+1.5n} {pd0*0.25} {tpd+1.75n} {pd0*0.125} {tpd+2n} 0)
BPDS PDS 0 v=v(PDU)*v(HOST)
XBPD PD PDS HOST 0 sg13g2_buf_1

* trim code, stepped from b to c at tcode in eight 0.25 ns segments, plus the
* schedule inputs below
.param c5={b5} c4={b4} c3={b3} c2={b2} c1={b1} c0={b0} tcode=1
VCODE CODE 0 pwl(0 0 {tcode} 0 {tcode+0.25n} 0.125 {tcode+0.5n} 0.25 {tcode+0.75n} 0.375
+ {tcode+1n} 0.5 {tcode+1.25n} 0.625 {tcode+1.5n} 0.75 {tcode+1.75n} 0.875 {tcode+2n} 1)
BT5S T5S 0 v=v(HOST)*({b5}+({c5}-{b5})*v(CODE)+v(SCHED5))
BT4S T4S 0 v=v(HOST)*({b4}+({c4}-{b4})*v(CODE)+v(SCHED4))
BT3S T3S 0 v=v(HOST)*({b3}+({c3}-{b3})*v(CODE)+v(SCHED3))
BT2S T2S 0 v=v(HOST)*({b2}+({c2}-{b2})*v(CODE)+v(SCHED2))
BT1S T1S 0 v=v(HOST)*({b1}+({c1}-{b1})*v(CODE)+v(SCHED1))
BT0S T0S 0 v=v(HOST)*({b0}+({c0}-{b0})*v(CODE)+v(SCHED0))
XBT5 T5 T5S HOST 0 sg13g2_buf_1
XBT4 T4 T4S HOST 0 sg13g2_buf_1
XBT3 T3 T3S HOST 0 sg13g2_buf_1
XBT2 T2 T2S HOST 0 sg13g2_buf_1
XBT1 T1 T1S HOST 0 sg13g2_buf_1
XBT0 T0 T0S HOST 0 sg13g2_buf_1

* code schedule inputs, zero unless a deck drives them
* A deck that steps through several codes holds b5..b0 at zero and puts a
* PWL source on each SCHED node, 0 to 1 with the same 2 ns edges.
RSCHED5 SCHED5 0 1meg
RSCHED4 SCHED4 0 1meg
RSCHED3 SCHED3 0 1meg
RSCHED2 SCHED2 0 1meg
RSCHED1 SCHED1 0 1meg
RSCHED0 SCHED0 0 1meg

* The deck places the device under test, XDUT, between the sources above and
* the host load below: mocwakeclock, or mocwakeclock_cosim with the sequencer
* in co-simulation.

* host load on CLK and READY
XLCLK CLKH CLK HOST 0 sg13g2_buf_1
CLCLK CLK 0 20f
XLRDY RDYH READY HOST 0 sg13g2_buf_1
CLRDY READY 0 20f
