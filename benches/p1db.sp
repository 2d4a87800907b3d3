* gleqa p1db, stepped-amplitude transient at one carrier
* ----------------------------------------------------------------------------
* p1db.sp   output 1 dB compression from 1 dB input steps
* ----------------------------------------------------------------------------
.include spice/gleqa.spice
.param pstart = -24
.param cycles = 16
.param tstep  = {cycles/fcar}
.param tlead  = 50n
.param steps  = 28
.param symbol = 0
.param vtune_low  = 0.64
.param vtune_high = 0.64

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins, band from the carrier
* VTUNE defaults to the tt trim of the extracted core (0.64 V). A corner far
* from it, such as ss at 85 C and 1.08 V, sets its own band trims.
Vtune  vtune 0     {fcar > 2e9 ? vtune_high : vtune_low}
Vband  blev  0     {fcar > 2e9 ? vdd : 0}
Rband  blev  band  100
Vi     ilev  0     {(symbol == 0 || symbol == 90) ? vdd : 0}
Vq     qlev  0     {(symbol == 90 || symbol == 180) ? vdd : 0}
Ri     ilev  i     100
Rq     qlev  q     100

* stepped carrier from 50 ohm
* Step n holds pstart + n dBm incident for a whole number of cycles, so each
* step starts at a zero crossing. Step 0 also holds the lead-in, whose 50 ns
* gave the same P1dB to 0.001 dB as 100 ns.
Bfcar  fc    0     V = fcar
Bindex index 0     V = floor(max(time - tlead, 0) / tstep)
Bamp   amp   0     V = 2 * sqrt(0.1 * pow(10, (pstart + v(index)) / 10))
Bsrc   src   0     V = v(amp) * sin(2 * pi * fcar * time)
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

* The run stops just short of step n = steps, which would hold one sample.
* Trapezoidal steps of 1/20 of a cycle leave the output P1dB 0.1 dB above
* that at 1/40. Gear at 1/20, used before, put it 0.9 dB too high, because
* its damping lowers the small-signal gain more than the compressed one.
.option method=trap
.tran 2p {tlead + (steps - 0.01)*tstep} 0 {0.05/fcar}

.control
* sinks, CG device and output follower, for the margins at compression
save v(index) v(amp) v(src) v(rfout) v(fc) v(i) v(q) v(vdd)
save @n.xdut.xbalun.xmsin.nsg13_lv_nmos[vds] @n.xdut.xbalun.xmsin.nsg13_lv_nmos[vdss]
save @n.xdut.xbalun.xmsp.nsg13_lv_nmos[vds]  @n.xdut.xbalun.xmsp.nsg13_lv_nmos[vdss]
save @n.xdut.xbalun.xmsn.nsg13_lv_nmos[vds]  @n.xdut.xbalun.xmsn.nsg13_lv_nmos[vdss]
save @n.xdut.xamp.xmsp.nsg13_lv_nmos[vds]    @n.xdut.xamp.xmsp.nsg13_lv_nmos[vdss]
save @n.xdut.xamp.xmsn.nsg13_lv_nmos[vds]    @n.xdut.xamp.xmsn.nsg13_lv_nmos[vdss]
save @n.xdut.xamp.xmtail.nsg13_lv_nmos[vds]  @n.xdut.xamp.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.xout.xms.nsg13_lv_nmos[vds]     @n.xdut.xout.xms.nsg13_lv_nmos[vdss]
save @n.xdut.xbalun.xmcg.nsg13_lv_nmos[ids]  @n.xdut.xout.xmf.nsg13_lv_nmos[ids]
save @n.xdut.xout.xms.nsg13_lv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(index) v(amp) v(src) v(rfout) v(fc) v(i) v(q) v(vdd)
+ @n.xdut.xbalun.xmsin.nsg13_lv_nmos[vds] @n.xdut.xbalun.xmsin.nsg13_lv_nmos[vdss]
+ @n.xdut.xbalun.xmsp.nsg13_lv_nmos[vds]  @n.xdut.xbalun.xmsp.nsg13_lv_nmos[vdss]
+ @n.xdut.xbalun.xmsn.nsg13_lv_nmos[vds]  @n.xdut.xbalun.xmsn.nsg13_lv_nmos[vdss]
+ @n.xdut.xamp.xmsp.nsg13_lv_nmos[vds]    @n.xdut.xamp.xmsp.nsg13_lv_nmos[vdss]
+ @n.xdut.xamp.xmsn.nsg13_lv_nmos[vds]    @n.xdut.xamp.xmsn.nsg13_lv_nmos[vdss]
+ @n.xdut.xamp.xmtail.nsg13_lv_nmos[vds]  @n.xdut.xamp.xmtail.nsg13_lv_nmos[vdss]
+ @n.xdut.xout.xms.nsg13_lv_nmos[vds]     @n.xdut.xout.xms.nsg13_lv_nmos[vdss]
+ @n.xdut.xbalun.xmcg.nsg13_lv_nmos[ids]  @n.xdut.xout.xmf.nsg13_lv_nmos[ids]
+ @n.xdut.xout.xms.nsg13_lv_nmos[ids]
.endc
.end
