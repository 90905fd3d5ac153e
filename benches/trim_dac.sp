* trim array matching, read as the raise current on the comparator reset device

xbias vddpix vss vbn vbc ib_ota ib_buf ib_cmp ib_trim vdda bias_ok bias
xdut vddpix vdda vss vrst rst ovf sel pd ofd col cin vthr cmp cal trim4 trim3 trim2 trim1 trim0 spare ib_cmp ib_trim gain core

* supplies
vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}
vss vss 0 0

* other bias outputs into their own diodes
xota_load ib_ota ib_ota vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbuffer_load ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* idle pixel
vvrst vrst_drive 0 1.5
rvrst vrst_drive vrst 1k
vrst rst_drive 0 {vddpix}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k
vovf ovf_drive 0 {vddpix}
rovf ovf_drive ovf 1k
rcol col vss 1meg

* comparator held in reset, so raise and lower sit on their reset devices
vin in_drive 0 0.60
rin in_drive cin 1k
vthr vthr_drive 0 0.60
rthr vthr_drive vthr 1k
vcmp cmp_drive 0 0
rcmp cmp_drive cmp 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k
vspare spare_drive 0 0
rspare spare_drive spare 1k

* binary count through the 32 codes, 100 ns each
vtrim0 trim0_drive 0 pulse(0 {vdd} 100n 2n 2n 98n 200n)
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 pulse(0 {vdd} 200n 2n 2n 198n 400n)
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 pulse(0 {vdd} 400n 2n 2n 398n 800n)
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 pulse(0 {vdd} 800n 2n 2n 798n 1600n)
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 pulse(0 {vdd} 1600n 2n 2n 1598n 3200n)
rtrim4 trim4_drive trim4 1k

.control
set num_threads=1
save v(xdut.raise)
tran 1n 3200n
linearize v(xdut.raise)
let raise = v(xdut.raise)

* each code 10 ns before the next one
let code = 0
while code < 32
  let level = raise[code * 100 + 90]
  echo $&level >> levels.txt
  let code = code + 1
end
.endc
.end
