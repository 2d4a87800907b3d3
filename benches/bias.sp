* gleqa bias, stage currents at one corner
* ----------------------------------------------------------------------------
* bias.sp   supply current of every block, taken from a transient
* ----------------------------------------------------------------------------
* The blocks are connected as in the top cell, but each takes VDD through its
* own 0 V source so that its current can be read.

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u

* pins, symbol 0, high band, no carrier
Vtune  vtune 0     0.64
Vband  blev  0     {vdd}
Rband  blev  band  100
Vi     ilev  0     {vdd}
Vq     qlev  0     0
Ri     ilev  i     100
Rq     qlev  q     100
Rsrc   rfin  0     50
Rload  rfout 0     50
* calibration pins, detector and DAC off
Rcal   cal   0     100
Rsign  dsign 0     100
Rreset dreset 0    100
Rstrb  dstrobe 0   100
Rdacen dacen 0     100
Rc0    c0    0     100
Rc1    c1    0     100
Rc2    c2    0     100
Rc3    c3    0     100
Rc4    c4    0     100
Rc5    c5    0     100
Rc6    c6    0     100
Rc7    c7    0     100
Rc8    c8    0     100
Rc9    c9    0     100
Ccmp   cmp   0     20f

* one supply branch a block
Vsbias  vdd sbias  0
Vsbalun vdd sbalun 0
Vsdrv   vdd sdrv   0
Vsamp   vdd samp   0
Vsout   vdd sout   0
Vsdet   vdd sdet   0
Vsdac   vdd sdac   0

Xbias   iref nb vcg vcs vpair vp sbias 0              bias
Xbalun  rfin outp outn nb vcg sbalun 0                balun
Xcore   outp outn selp seln s0 s1 s2 s3 vtn bandn 0   core
Xdrv    i q band cal s0 s1 s2 s3 bandn sdrv 0         gatedrv
Xamp    selp seln ampout nb vcs vpair samp 0          diffamp
Xout    ampout rfout nb sout 0                        outdrv
Xdet    ampout cal dsign dreset dstrobe cmp nb vp sdet 0 caldet
Xdac    dacen c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtn vtune nb sdac 0 tunedac

.control
* idle current from a transient, since a failed operating point would pass silently
tran 100p 200n
meas tran bias_ma   avg i(Vsbias)  from=150n to=200n
meas tran balun_ma  avg i(Vsbalun) from=150n to=200n
meas tran gatedrv_ma avg i(Vsdrv)  from=150n to=200n
meas tran diffamp_ma avg i(Vsamp)  from=150n to=200n
meas tran outdrv_ma avg i(Vsout)   from=150n to=200n
meas tran caldet_ma avg i(Vsdet)   from=150n to=200n
meas tran tunedac_ma avg i(Vsdac)  from=150n to=200n
meas tran nb_v      avg v(nb)      from=150n to=200n
meas tran vcg_v     avg v(vcg)     from=150n to=200n
meas tran vcs_v     avg v(vcs)     from=150n to=200n
meas tran vpair_v   avg v(vpair)   from=150n to=200n
let bias_current_ma    = bias_ma * 1e3
let balun_current_ma   = balun_ma * 1e3
let gatedrv_current_ma = gatedrv_ma * 1e3
let diffamp_current_ma = diffamp_ma * 1e3
let outdrv_current_ma  = outdrv_ma * 1e3
let caldet_current_ua  = caldet_ma * 1e6
let tunedac_current_ua = tunedac_ma * 1e6
print bias_current_ma balun_current_ma gatedrv_current_ma diffamp_current_ma outdrv_current_ma
print caldet_current_ua tunedac_current_ua
print nb_v vcg_v vcs_v vpair_v
.endc
.end
