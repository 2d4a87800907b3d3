* gleqa power, both bands with toggling data
* ----------------------------------------------------------------------------
* power.sp   supply power with the carrier on and data toggling
* ----------------------------------------------------------------------------
.include spice/gleqa.spice

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins, I at 14 MHz and Q at 7 MHz walk through all four symbols
Vtune  vtune 0     0.64
Vband  blev  0     {vdd}
Rband  blev  band  100
Vi     ilev  0     pulse(0 {vdd} 35.7n 100p 100p 35.6n 71.4n)
Vq     qlev  0     pulse(0 {vdd} 71.4n 100p 100p 71.3n 142.8n)
Ri     ilev  i     100
Rq     qlev  q     100

* carrier at -10 dBm incident from 50 ohm
Vrf    src   0     sin(0 0.2 2.44e9)
Rsrc   src   rfin  50
* calibration pins, detector and DAC off
Rcal    cal     0     100
Rdsign  dsign   0     100
Rdreset dreset  0     100
Rdstrobe dstrobe 0     100
Rdacen  dacen   0     100
Rc0     c0      0     100
Rc1     c1      0     100
Rc2     c2      0     100
Rc3     c3      0     100
Rc4     c4      0     100
Rc5     c5      0     100
Rc6     c6      0     100
Rc7     c7      0     100
Rc8     c8      0     100
Rc9     c9      0     100
Ccmp    cmp     0     20f
Xdut   rfin  rfout i q band vtune iref cal dacen c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 dsign dreset dstrobe cmp vdd 0 gleqa
Rload  rfout 0     50

.control
tran 10p 200n 0 20p
meas tran ihi avg i(Vdd) from=50n to=200n
meas tran vhi avg v(vdd) from=50n to=200n
let phi = -ihi*vhi*1e3
set powerhi = "$&phi"

alter Vband dc = 0
alter @Vrf[sin] = [ 0 0.2 1.73e9 ]
tran 10p 200n 0 20p
meas tran ilo avg i(Vdd) from=50n to=200n
meas tran vlo avg v(vdd) from=50n to=200n
let plo = -ilo*vlo*1e3
echo "power high band $powerhi mW, low band $&plo mW"
let power_mw = max($powerhi, plo)
print power_mw
.endc
.end
