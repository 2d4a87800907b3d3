* gleqa p1db, stepped-amplitude transient at one carrier
* ----------------------------------------------------------------------------
* p1db.sp   output 1 dB compression from 1 dB input steps
* ----------------------------------------------------------------------------
.include spice/gleqa.spice
.options method=gear reltol=1e-4
.param fcar  = 2.44e9
.param pstart = -24
.param cycles = 16
.param tstep = {cycles/fcar}
.param tlead = 100n
.param steps = 28

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins, symbol 0, band from the carrier
Vtune  vtune 0     0.71
Vband  blev  0     {fcar > 2e9 ? vdd : 0}
Rband  blev  band  100
Vi     ilev  0     {vdd}
Vq     qlev  0     0
Ri     ilev  i     100
Rq     qlev  q     100

* stepped carrier from 50 ohm
* Step n holds pstart + n dBm incident for a whole number of cycles, so each
* step starts at a zero crossing. Step 0 also holds the lead-in.
Bindex index 0     V = floor(max(time - tlead, 0) / tstep)
Bamp   amp   0     V = 2 * sqrt(0.1 * pow(10, (pstart + v(index)) / 10))
Bsrc   src   0     V = v(amp) * sin(2 * pi * fcar * time)
Rsrc   src   rfin  50
Xdut   rfin  rfout i q band vtune iref vdd 0 gleqa
Rload  rfout 0     50

.control
set wr_singlescale
set wr_vecnames
tran 2p {tlead + steps*tstep} 0 {0.05/fcar}
wrdata p1db.txt v(index) v(amp) v(src) v(rfout)
.endc
.end
