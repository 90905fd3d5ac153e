* deliberately simple stand-ins with a known threshold, for the tests of benches/trim.tcl:
* threshold = vthr + fake_offset + fake_step * (code - 15.5) - spare * fake_step / 2,
* a stage whose output is vrefs plus fake_gain times the fall of the column from 1.266 V,
* and a bias whose bias_ok rises to vdda at 40 us once vddpix is above 2.9 V

.subckt bias vddpix vss vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok
rn vbn vss 1meg
rc vbc vss 1meg
rota ib_ota vss 1meg
rbuf ib_buf vss 1meg
rcmp ib_cmp vss 1meg
rtrim ib_trim vss 1meg
bok bias_ok vss v = (time > 40e-6) * (v(vddpix) > 2.9) * v(vdda)
.ends bias

.subckt fake_comparator vdda vss in ref cmp cal trim4 trim3 trim2 trim1 trim0 spare gain
bthreshold threshold vss v = v(ref) + fake_offset + fake_step * ((v(trim4) > 0.9) * 16 + (v(trim3) > 0.9) * 8
+ + (v(trim2) > 0.9) * 4 + (v(trim1) > 0.9) * 2 + (v(trim0) > 0.9) - 15.5) - (v(spare) > 0.9) * fake_step / 2
binput seen vss v = (v(cal) > 0.9) ? v(ref) : v(in)
blatch vss gain i = (v(cmp) > 0.9) * 1e-3 * ((v(seen) > v(threshold)) * v(vdda) - v(gain))
cgain gain vss 1p
bouta outa vss v = v(gain)
boutb outb vss v = v(vdda) - v(gain)
.ends fake_comparator

.subckt core vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain
xcomparator vdda vss cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare gain fake_comparator
rphotodiode pd vss 1meg
roverflow ofd vss 1meg
.ends core

.subckt ota vdda vss inp inn out ib
rout out vss 1meg
.ends ota

.subckt sampler vdda vss col sum out vrefs vthr az hh hl lgo gain mux lr
bstage out vss v = v(vrefs) + fake_gain * (1.266 - v(col))
rsum sum vss 1meg
rmux mux vss 1meg
.ends sampler

.subckt buffer vdda vss inp inn out ib
rout out vss 1meg
.ends buffer
