* gleqa s11, input match over both bands
* ----------------------------------------------------------------------------
* s11.sp   input reflection at RFIN, both bands
* ----------------------------------------------------------------------------
.include spice/gleqa.spice

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins
Vtune  vtune 0     0.64
Vband  blev  0     0
Rband  blev  band  100
Vi     ilev  0     {vdd}
Vq     qlev  0     0
Ri     ilev  i     100
Rq     qlev  q     100

* 50 ohm port and load
Vrf    src   0     dc 0 ac 1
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
op
let supply = v(vdd)
set supply = "$&supply"

* gamma = 2 V(RFIN) / V(source) - 1 with a 1 V open-circuit source
ac lin 7 1.70e9 1.76e9
let s11lo = vecmax(20*log10(mag(2*v(rfin) - 1)))
alter Vband dc = $supply
ac lin 9 2.40e9 2.48e9
let s11hi = vecmax(20*log10(mag(2*v(rfin) - 1)))
echo "s11 low band worst $&ac1.s11lo dB, high band worst $&s11hi dB"
let s11_db = max(ac1.s11lo, s11hi)
print s11_db
.endc
.end
