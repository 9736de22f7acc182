seqcells: sequencer gate netlist at transistor level

* Loosen the truncation tolerance, which sets most of the cost of this
* bench. Against the default of 7, trtol=20 moves the delay by 0.3% at tt
* and 1.2% at slow (15.41 ns against 15.23 ns) and the current by 0.3%,
* and the run takes two thirds of the time.
.options trtol=20

* Supplies: VD feeds the sequencer alone, VDRV the input drivers. Both ramp
* up with PD held high and the transient starts from zero (uic), because the
* operating point of the kit cells ends in NaN at the slow corner.
VRAMP RAMP 0 PWL(0 0 5n 0.05 10n 0.1 15n 0.15 20n 0.2 25n 0.25 30n 0.3 35n 0.35
+ 40n 0.4 45n 0.45 50n 0.5 55n 0.55 60n 0.6 65n 0.65 70n 0.7 75n 0.75 80n 0.8
+ 85n 0.85 90n 0.9 95n 0.95 100n 1)
EVD VDDX 0 RAMP 0 {vddd}
VD VDDX VDDD 0
EDRV VDRV 0 RAMP 0 {vddd}
VHALF HALF 0 {vddd/2}

* Input waveforms, unit height, scaled to VDRV below. Every edge, and the
* supply ramp, is cut into short segments, because each segment is a
* breakpoint that keeps the first step into an edge short. A longer first
* step makes Newton overshoot through the gain of the cells, and the PSP
* models then return NaN, from which ngspice does not recover.
VPDU PDU 0 PWL(0 1 1u 1
+ 1.00025u 0.875 1.0005u 0.75 1.00075u 0.625 1.001u 0.5 1.00125u 0.375 1.0015u 0.25 1.00175u 0.125 1.002u 0)
VCMPU CMPU 0 PWL(0 0 1.5u 0
+ 1.50025u 0.125 1.5005u 0.25 1.50075u 0.375 1.501u 0.5 1.50125u 0.625 1.5015u 0.75 1.50175u 0.875 1.502u 1
+ 6u 1
+ 6.00025u 0.875 6.0005u 0.75 6.00075u 0.625 6.001u 0.5 6.00125u 0.375 6.0015u 0.25 6.00175u 0.125 6.002u 0
+ 11u 0
+ 11.00025u 0.125 11.0005u 0.25 11.00075u 0.375 11.001u 0.5 11.00125u 0.625 11.0015u 0.75 11.00175u 0.875 11.002u 1)
BPD PDS 0 V=v(PDU)*v(VDRV)
BCMP CMPS 0 V=v(CMPU)*v(VDRV)

* Drive PD and CMP through kit buffers
XBPD PD PDS VDRV 0 sg13g2_buf_1
XBCMP CMP CMPS VDRV 0 sg13g2_buf_1

* Trim code 100000 from tie cells
XHI TRIM_HI VDRV 0 sg13g2_tiehi
XLO TRIM_LO VDRV 0 sg13g2_tielo

XSEQ CMP PD TRIM_HI TRIM_LO TRIM_LO TRIM_LO TRIM_LO TRIM_LO
+ PRE_A PRE_B DIS_AN DIS_BN SEL PDA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
+ VDDD 0 sequencer

* Level shifter inputs and host loads
CPREA PRE_A 0 5f
CPREB PRE_B 0 5f
CDISA DIS_AN 0 5f
CDISB DIS_BN 0 5f
CSEL SEL 0 5f
CPDA PDA 0 5f
CT5 TRIM5 0 5f
CT4 TRIM4 0 5f
CT3 TRIM3 0 5f
CT2 TRIM2 0 5f
CT1 TRIM1 0 5f
CT0 TRIM0 0 5f
CCLK CLK 0 5f
CRDY READY 0 5f

.control
save v(half) v(cmp) v(pd) v(sel) v(pre_a) v(pre_b) v(dis_an) v(dis_bn) v(clk) v(ready) i(vd)
echo "seqcells: running to 15.6 us (supplies up at 0.1 us, PD falls at 1 us, CMP falls at 6 us and rises at 11 us)"
tran 100n 15.6u uic

* Time the switches after the SEL fall and the SEL rise
echo "seqcells: measuring switch delays"
meas tran sel_fall when v(sel)=v(half) fall=1 td=0.5u
meas tran pre_b_fall when v(pre_b)=v(half) fall=1 td=0.5u
meas tran dis_bn_fall when v(dis_bn)=v(half) fall=1 td=0.5u
meas tran dis_an_rise when v(dis_an)=v(half) rise=1 td=0.5u
meas tran pre_a_rise when v(pre_a)=v(half) rise=1 td=0.5u
meas tran sel_rise when v(sel)=v(half) rise=1 td=0.5u
meas tran pre_a_fall when v(pre_a)=v(half) fall=2 td=0.5u
meas tran dis_an_fall when v(dis_an)=v(half) fall=2 td=0.5u
meas tran pre_b_rise when v(pre_b)=v(half) rise=1 td=0.5u
meas tran dis_bn_rise when v(dis_bn)=v(half) rise=1 td=0.5u
let after_fall = vector(4)
let after_fall[0] = pre_b_fall - sel_fall
let after_fall[1] = dis_bn_fall - sel_fall
let after_fall[2] = dis_an_rise - sel_fall
let after_fall[3] = pre_a_rise - sel_fall
let after_rise = vector(4)
let after_rise[0] = pre_a_fall - sel_rise
let after_rise[1] = dis_an_fall - sel_rise
let after_rise[2] = pre_b_rise - sel_rise
let after_rise[3] = dis_bn_rise - sel_rise
let d_fall = vecmin(after_fall) * 1e9
let d_rise = vecmin(after_rise) * 1e9
let d_min = d_fall
if d_rise < d_fall
  let d_min = d_rise
end
echo "seqcells: SEL fall to switches $&d_fall ns, SEL rise to switches $&d_rise ns"

* Average the sequencer supply over one whole period, and in power-down
meas tran iddd_avg avg i(vd) from=5.5u to=15.5u
meas tran iddd_pd avg i(vd) from=0.5u to=0.95u
let leak = iddd_pd * 1e9
echo "seqcells: VDDD current in power-down $&leak nA"

* READY at the first counted CMP rise, and CLK low until then
echo "seqcells: checking READY and CLK"
meas tran cmp_rise2 when v(cmp)=v(half) rise=2 td=0.5u
meas tran ready_rise when v(ready)=v(half) rise=1 td=0.5u
meas tran clk_rise when v(clk)=v(half) rise=1 td=0.5u
let early = (time gt 0.5u) * (time lt ready_rise - 1n) * v(clk)
let clk_early_max = vecmax(early)
let ready_ok = (ready_rise gt cmp_rise2) and (ready_rise lt cmp_rise2 + 100n)
let ready_ok = ready_ok and (clk_rise ge ready_rise - 1n) and (clk_early_max lt 0.1 * v(half)[0])
echo "seqcells: READY at $&ready_rise s, first CLK rise at $&clk_rise s, CLK before READY at most $&clk_early_max V"

let iddd = iddd_avg * 1e9
echo "d_sel_to_pre_ns = $&d_min"
echo "iddd_na = $&iddd"
echo "ready_ok = $&ready_ok"
.endc

.end
