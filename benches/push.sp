mocwakeclock supply pushing
.include cells/wakeclock.spice
.include cells/mocwakeclock.spice
.param pd0=0 tpd=300n b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.include benches/include/harness.sp
.include benches/include/settled.sp

.control
save v(xdut.cmp)
setplot const
let freq = vector(3)
let supply = vector(3)
let supply[0] = 1.4
let supply[1] = 1.5
let supply[2] = 1.6
let index = 0
while index < 3
  let volts = supply[index]
  alter @esupa[gain] = $&volts
  tran 5n 30u 0 20n uic
  meas tran t1 when v(xdut.cmp)=0.5 rise=2
  meas tran t2 when v(xdut.cmp)=0.5 rise=3
  let period = t2 - t1
  set period_value = $&period
  setplot const
  let freq[index] = 1/$period_value
  let index = index + 1
end
setplot const
let fmax = vecmax(freq)
let fmin = vecmin(freq)
let shift = 100*(fmax - fmin)/freq[1]
let f14 = freq[0]/1000
let f15 = freq[1]/1000
let f16 = freq[2]/1000
echo "shift_pct = $&shift"
echo "freq_1v4_khz = $&f14"
echo "freq_1v5_khz = $&f15"
echo "freq_1v6_khz = $&f16"
.endc
.end
