* buffer_step: output buffer as a follower into 2 pF, 0.5 V step up and down

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias, with the other outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim bias
vpark_ota ib_ota vdda 0
vpark_cmp ib_cmp vdda 0
vpark_trim ib_trim vdda 0

vstep drive 0 pulse(0.4 0.9 1u 2n 2n 3u 10u)
rdrive drive inp 1k
xbuffer vdda 0 inp out out ib_buf buffer
cload out 0 2p

.control
set num_threads=1
save v(out)
tran 0.5n 7u 0 0.5n

* vector arithmetic rather than meas, which would print extra figures
let late_high = (time gt 3.9u) and (time lt 3.99u)
let late_low = (time gt 6.9u) and (time lt 6.99u)
let high = mean(v(out) * late_high) / mean(late_high)
let low = mean(v(out) * late_low) / mean(late_low)
let outside_rise = (abs(v(out) - high) gt 0.5m) and (time gt 1u) and (time lt 3.99u)
let outside_fall = (abs(v(out) - low) gt 0.5m) and (time gt 4u) and (time lt 6.99u)
let settle_rise = (vecmax(time * outside_rise) - 1u) * 1e9
let settle_fall = (vecmax(time * outside_fall) - 4u) * 1e9
let settle = max(settle_rise, settle_fall)

* slew between 0.5 and 0.8 V
let up = (time gt 1u) and (time lt 4u)
let down = (time gt 4u)
let t_rise_start = vecmin(time + 1 - up * (v(out) gt 0.5))
let t_rise_end = vecmin(time + 1 - up * (v(out) gt 0.8))
let t_fall_start = vecmin(time + 1 - down * (v(out) lt 0.8))
let t_fall_end = vecmin(time + 1 - down * (v(out) lt 0.5))
let slew = min(0.3 / (t_rise_end - t_rise_start), 0.3 / (t_fall_end - t_fall_start)) * 1e-6

if abs(high - 0.9) lt 10m and abs(low - 0.4) lt 10m and settle_rise gt 0 and settle_fall gt 0
  echo "settle_ns = $&settle"
  echo "settle_rise_ns = $&settle_rise"
  echo "settle_fall_ns = $&settle_fall"
  echo "slew_v_per_us = $&slew"
else
  echo "settle_ns = failed"
end
.endc
.end
