* column: pixel, column line, readout and bias, with the estimated wire loads

.include stage.sp

.subckt column vddpix vdda vss rst sel ovf vrst pd az hh hl lgo cmp cal trim4 trim3 trim2 trim1 trim0 spare vrefs vthr out gain bias_ok clamp lr
xbias vddpix vss vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
xsource col vbn vbc vss vddpix clamp column_source
xcore vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core
xstage vdda vss col vrefs vthr az hh hl lgo lr gain ib_ota mux cin stage
xbuffer vdda vss mux out out ib_buf buffer

* wire loads
ccolumn col vss 1p
cstage cin vss 20f
cmux mux vss 20f
cbias_ota ib_ota vss 50f
cbias_buffer ib_buf vss 50f
cbias_comparator ib_cmp vss 50f
cbias_trim ib_trim vss 50f
cbias_ok bias_ok vss 20f
.ends column
