* buffer_step: output buffer as a follower into 2 pF, 0.5 V step up and down

vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}

* bias, with the other outputs parked on vdda
xbias vddpix 0 vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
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

wrdata step.txt v(out)
.endc
.end
