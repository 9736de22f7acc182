seqcells: sequencer gate netlist at transistor level

* Loosen the truncation tolerance to save time steps. In seqcells runs of
* the schematic netlist against the default of 7, trtol=20 moved the PRE_A
* rise after the SEL fall from 0.582 to 0.586 ns at tt and from 0.945 to
* 0.954 ns at slow, and the VDDD current by 1.0% (tt) and 1.5% (slow), for
* 0.76 (tt) and 0.86 (slow) of the CPU time.
.options trtol=20

* Supplies: VD feeds the sequencer alone, VDRV the drivers and loops. Both ramp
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
+ SEL_S DIS_AS
+ PRE_A PRE_B DIS_AN DIS_BN SEL PDA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
+ VDDD 0 sequencer

* Sensed switch levels, looped back through kit cells on VDRV
* Each loop stands for a level shifter and its sense inverter. They sit on
* the driver supply, so that VD carries the sequencer's current alone.
* DIS_AS is high when MA is on CA, so its loop inverts DIS_AN.
XLSEL1 SEL_M SEL VDRV 0 sg13g2_buf_1
XLSEL2 SEL_S SEL_M VDRV 0 sg13g2_buf_1
XLDA1 DIS_AM DIS_AN VDRV 0 sg13g2_inv_1
XLDA2 DIS_AS DIS_AM VDRV 0 sg13g2_buf_1
CSELM SEL_M 0 20f
CDISAM DIS_AM 0 20f

* Sense lines back to the sequencer
CSELS SEL_S 0 10f
CDISAS DIS_AS 0 10f

.control
save v(half) v(cmp) v(pd) v(sel) v(pre_a) v(pre_b) v(dis_an) v(dis_bn) v(clk) v(ready)
+ v(sel_s) v(dis_as) i(vd)
echo "seqcells: running to 15.6 us (supplies up at 0.1 us, PD falls at 1 us, CMP rises at 1.5 us, falls at 6 us and rises at 11 us)"
tran 100n 15.6u uic

* Time the wake step, the sensed loops and the switches after each SEL edge
echo "seqcells: measuring switch delays"
meas tran cmp_rise1 when v(cmp)=v(half) rise=1 td=0.5u
meas tran pre_a_wake when v(pre_a)=v(half) fall=1 td=0.5u
meas tran dis_an_wake when v(dis_an)=v(half) fall=1 td=0.5u
meas tran sel_fall when v(sel)=v(half) fall=1 td=0.5u
meas tran sel_rise when v(sel)=v(half) rise=1 td=0.5u
meas tran sel_s_fall when v(sel_s)=v(half) fall=1 td=$&sel_fall
meas tran dis_as_fall when v(dis_as)=v(half) fall=1 td=$&sel_fall
meas tran sel_s_rise when v(sel_s)=v(half) rise=1 td=$&sel_rise
meas tran dis_as_rise when v(dis_as)=v(half) rise=1 td=$&sel_rise
meas tran pre_b_fall when v(pre_b)=v(half) fall=1 td=$&sel_fall
meas tran dis_bn_fall when v(dis_bn)=v(half) fall=1 td=$&sel_fall
meas tran dis_an_rise when v(dis_an)=v(half) rise=1 td=$&sel_fall
meas tran pre_a_rise when v(pre_a)=v(half) rise=1 td=$&sel_fall
meas tran pre_a_fall when v(pre_a)=v(half) fall=1 td=$&sel_rise
meas tran dis_an_fall when v(dis_an)=v(half) fall=1 td=$&sel_rise
meas tran dis_bn_rise when v(dis_bn)=v(half) rise=1 td=$&sel_rise
meas tran pre_b_rise when v(pre_b)=v(half) rise=1 td=$&sel_rise
let after_fall = vector(4)
let after_fall[0] = pre_b_fall - sel_fall
let after_fall[1] = dis_bn_fall - sel_fall
let after_fall[2] = dis_an_rise - sel_fall
let after_fall[3] = pre_a_rise - sel_fall
let after_rise = vector(4)
let after_rise[0] = pre_a_fall - sel_rise
let after_rise[1] = dis_an_fall - sel_rise
let after_rise[2] = dis_bn_rise - sel_rise
let after_rise[3] = pre_b_rise - sel_rise
let d_fall = vecmin(after_fall) * 1e9
let d_rise = vecmin(after_rise) * 1e9
let d_min = d_fall
if d_rise < d_fall
  let d_min = d_rise
end
let sel_s_off = (sel_s_fall - sel_fall) * 1e9
let dis_as_off = (dis_as_fall - sel_fall) * 1e9
let pre_b_off = after_fall[0] * 1e9
let mb_on_cb = after_fall[1] * 1e9
let ma_off_ca = after_fall[2] * 1e9
let pre_a_on = after_fall[3] * 1e9
echo "seqcells: after the SEL fall, SEL_S falls at $&sel_s_off, PRE_B falls at $&pre_b_off, DIS_BN falls at $&mb_on_cb, DIS_AN rises at $&ma_off_ca, DIS_AS falls at $&dis_as_off, PRE_A rises at $&pre_a_on ns"
let sel_s_on = (sel_s_rise - sel_rise) * 1e9
let dis_as_on = (dis_as_rise - sel_rise) * 1e9
let pre_a_off = after_rise[0] * 1e9
let ma_on_ca = after_rise[1] * 1e9
let mb_off_cb = after_rise[2] * 1e9
let pre_b_on = after_rise[3] * 1e9
echo "seqcells: after the SEL rise, SEL_S rises at $&sel_s_on, PRE_A falls at $&pre_a_off, DIS_AN falls at $&ma_on_ca, DIS_BN rises at $&mb_off_cb, DIS_AS rises at $&dis_as_on, PRE_B rises at $&pre_b_on ns"

* Report the lowest PRE_B and DIS_BN in the first ramp A, where both must stay high
let ramp_a = (time gt 1.5u) * (time lt sel_fall)
let pre_b_low = vecmin(v(pre_b) + (1 - ramp_a) * 10)
let dis_bn_low = vecmin(v(dis_bn) + (1 - ramp_a) * 10)
let vddd_level = 2 * v(half)[0]
echo "seqcells: lowest PRE_B $&pre_b_low V and lowest DIS_BN $&dis_bn_low V in the first ramp A, VDDD $&vddd_level V"

* Check the wake step: the first CMP rise releases CA and steers MA onto it, CB stays precharged
let order_wake = (cmp_rise1 lt pre_a_wake) and (cmp_rise1 lt dis_an_wake)
let order_wake = order_wake and (pre_a_wake lt sel_fall) and (dis_an_wake lt sel_fall)
let order_wake = order_wake and (pre_b_low gt v(half)[0]) and (dis_bn_low gt v(half)[0])

* Check each crossing: SEL first, release and steering once SEL_S has moved,
* precharge once DIS_AS has moved and after every other switch
let order_fall = (sel_fall lt sel_s_fall) and (sel_s_fall lt pre_b_fall)
let order_fall = order_fall and (sel_s_fall lt dis_bn_fall) and (sel_s_fall lt dis_an_rise)
let order_fall = order_fall and (dis_as_fall lt pre_a_rise) and (pre_b_fall lt pre_a_rise)
let order_fall = order_fall and (dis_bn_fall lt pre_a_rise) and (dis_an_rise lt pre_a_rise)
let order_rise = (sel_rise lt sel_s_rise) and (sel_s_rise lt pre_a_fall)
let order_rise = order_rise and (sel_s_rise lt dis_an_fall) and (sel_s_rise lt dis_bn_rise)
let order_rise = order_rise and (dis_as_rise lt pre_b_rise) and (pre_a_fall lt pre_b_rise)
let order_rise = order_rise and (dis_an_fall lt pre_b_rise) and (dis_bn_rise lt pre_b_rise)
let order_ok = order_wake and order_fall and order_rise
echo "seqcells: order at wake $&order_wake, at the end of ramp A $&order_fall, at the end of ramp B $&order_rise"

* Average the sequencer supply over one whole period, and in power-down
meas tran iddd_avg avg i(vd) from=5.5u to=15.5u
meas tran iddd_pd avg i(vd) from=0.5u to=0.95u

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
let iddd_pd_na = iddd_pd * 1e9
echo "d_sel_to_pre_ns = $&d_min"
echo "iddd_na = $&iddd"
echo "iddd_pd_na = $&iddd_pd_na"
echo "order_ok = $&order_ok"
echo "ready_ok = $&ready_ok"
.endc

.end
