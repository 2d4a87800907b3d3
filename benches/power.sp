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
Rcal   cal   0     100
Xdut   rfin  rfout i q band vtune iref cal vdd 0 gleqa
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
