* core: pixel with its overflow capacitor, comparator and trim array, the drawn unit

.subckt core vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain
xpixel vddpix vss vrst rst ovf sel pd ofd col pixel
xcomparator vdda vss cin vthr cmp cal gain raise lower ib_cmp comparator
xtrim vdda vss trim0 trim1 trim2 trim3 trim4 spare ib_trim raise lower trim_dac
.ends core
