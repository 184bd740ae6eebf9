* Three INV_X1 stages on the sign-off's extracted netlist, delay of each input edge at three VPW values
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/INV_X1.spice
.param vpwv=0
vdd vdd 0 1.2
vss vss 0 0
vnw vnw 0 1.2
vpw vpw 0 {vpwv}
vin a0 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0 6n 0)

* driver, three measured stages and a load stage
xdrv a0 a1 vdd vss vnw vpw INV_X1
x1 a1 a2 vdd vss vnw vpw INV_X1
x2 a2 a3 vdd vss vnw vpw INV_X1
x3 a3 a4 vdd vss vnw vpw INV_X1
x4 a4 a5 vdd vss vnw vpw INV_X1

.control
set num_threads=1
foreach v -0.25 0 0.3
  alterparam vpwv=$v
  reset
  tran 1p 6n
  meas tran rising trig v(a1) val=0.6 rise=1 targ v(a4) val=0.6 fall=1
  meas tran falling trig v(a1) val=0.6 fall=1 targ v(a4) val=0.6 rise=1
  echo "vpw = $v rising_ps = $&rising falling_ps = $&falling"
end
.endc
.end
