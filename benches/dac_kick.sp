* gleqa dac_kick, VTUNE generator return after a charge kick into VTUNE
* ----------------------------------------------------------------------------
* dac_kick.sp   tunedac at code 512 kicked by 10 uA for 1 ns, 20 ps steps
* ----------------------------------------------------------------------------
* A loop that oscillates from its operating point, or rectifies a ring into
* a shifted average, shows here where a DC sweep or one AC margin does not.

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm, code 512
Ven    enlev 0     {vdd}
Ren    enlev en    100
Vc0    c0lev 0     0
Rc0    c0lev c0    100
Vc1    c1lev 0     0
Rc1    c1lev c1    100
Vc2    c2lev 0     0
Rc2    c2lev c2    100
Vc3    c3lev 0     0
Rc3    c3lev c3    100
Vc4    c4lev 0     0
Rc4    c4lev c4    100
Vc5    c5lev 0     0
Rc5    c5lev c5    100
Vc6    c6lev 0     0
Rc6    c6lev c6    100
Vc7    c7lev 0     0
Rc7    c7lev c7    100
Vc8    c8lev 0     0
Rc8    c8lev c8    100
Vc9    c9lev 0     {vdd}
Rc9    c9lev c9    100

Xdac   en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtune pin nb vdd 0 tunedac

* VTUNE net, gates of the four network resistors
Cvt    vtune 0     0.25p

* the kick, 10 uA for 1 ns into VTUNE at 0.2 us, 10 fC
Ikick  0     vtune pulse(0 10u 0.2u 100p 100p 0.9n 1)

.csparam vnom = {vdd}

.control
set noaskquit

* LSB at the kicked code, from the operating points of codes 512 and 513
* Each analysis starts from reset, the state of a fresh run, since an
* operating point from nothing after other analyses has needed ngspice's
* transient fallback. Values are written in microvolts, since echo keeps
* six digits.
echo "code vout_uv" > dac_kick_op.txt
op
let vout = v(vtune) * 1e6
echo "512 $&vout" >> dac_kick_op.txt
reset
alter vc0 dc = $&vnom
op
let vout = v(vtune) * 1e6
echo "513 $&vout" >> dac_kick_op.txt
reset

* the kick, from the operating point of code 512
save v(vtune)
tran 20p 2u 0 20p
wrdata dac_kick.txt v(vtune)
.endc
.end
