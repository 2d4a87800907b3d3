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
Rcal   cal   0     100
Xdut   rfin  rfout i q band vtune iref cal vdd 0 gleqa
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
