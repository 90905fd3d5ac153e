* the comparator's neighbours in the column: the stage drives cin with C_HH on it, vthr carries the
* plate of C_O, and the pixel idles. The core stays at the bench's top level, so its nodes keep their
* names once it is extracted.

.subckt comparator_neighbours vddpix vdda vss col cin vthr az hh gain ib_cmp ib_trim vrst rst ovf sel pd ofd bias_ok
xbias vddpix vss vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
xstage vdda vss col vrefs vthr az hh hl lgo lr gain ib_ota mux cin stage
xbuffer vdda vss mux out out ib_buf buffer
cload out vss 2p

* wire loads as in the column
ccolumn col vss 1p
cstage cin vss 20f
cmux mux vss 20f
cbias_ota ib_ota vss 50f
cbias_buffer ib_buf vss 50f
cbias_comparator ib_cmp vss 50f
cbias_trim ib_trim vss 50f
cbias_ok bias_ok vss 20f

* references through 1 k
vvrst vrst_drive vss 1.5
rvrst vrst_drive vrst 1k
vvrefs vrefs_drive vss 0.40
rvrefs vrefs_drive vrefs 1k
vvthr vthr_drive vss 0.60
rvthr vthr_drive vthr 1k

* idle row and phases: rst and ovf high with VDDPIX, sel low, hl open, C_O plate on vthr
rrst vddpix rst 1k
rovf vddpix ovf 1k
vlow low vss 0
rsel low sel 1k
rhl low hl 1k
rlgo low lgo 1k
rlr low lr 1k
.ends comparator_neighbours
