* gleqa power, both bands with toggling data
* ----------------------------------------------------------------------------
* power.sp   supply power with the carrier on and data toggling
* ----------------------------------------------------------------------------
.include spice/gleqa.spice

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins, I at 14 MHz and Q at 7 MHz walk through all four symbols
Vband  blev  0     {vdd}
Rband  blev  band  100
Vi     ilev  0     pulse(0 {vdd} 35.7n 100p 100p 35.6n 71.4n)
Vq     qlev  0     pulse(0 {vdd} 71.4n 100p 100p 71.3n 142.8n)
Ri     ilev  i     100
Rq     qlev  q     100

* carrier at -10 dBm incident from 50 ohm
Vrf    src   0     sin(0 0.2 2.44e9)
Rsrc   src   rfin  50

* calibration pins, detector off
Rcal    cal     0     100
Rdsign  dsign   0     100
Rdreset dreset  0     100
Rdstrobe dstrobe 0    100

* VTUNE generator on at the code nearest the tt trim optimum, 0.64 V
.param code = 457
Vdacen  enlev   0     {vdd}
Rdacen  enlev   dacen 100
Vc0     c0lev   0     {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Rc0     c0lev   c0    100
Vc1     c1lev   0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Rc1     c1lev   c1    100
Vc2     c2lev   0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Rc2     c2lev   c2    100
Vc3     c3lev   0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Rc3     c3lev   c3    100
Vc4     c4lev   0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Rc4     c4lev   c4    100
Vc5     c5lev   0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Rc5     c5lev   c5    100
Vc6     c6lev   0     {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Rc6     c6lev   c6    100
Vc7     c7lev   0     {vdd * (floor(code / 128) - 2 * floor(code / 256))}
Rc7     c7lev   c7    100
Vc8     c8lev   0     {vdd * (floor(code / 256) - 2 * floor(code / 512))}
Rc8     c8lev   c8    100
Vc9     c9lev   0     {vdd * (floor(code / 512) - 2 * floor(code / 1024))}
Rc9     c9lev   c9    100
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
meas tran vdac avg v(vtune) from=50n to=200n
echo "power high band $powerhi mW, low band $&plo mW, VTUNE from the generator $&vdac V"
let power_mw = max($powerhi, plo)
print power_mw
.endc
.end
