* gleqa dac_settle, VTUNE DAC settling after a code step
* ----------------------------------------------------------------------------
* dac_settle.sp   one-LSB and full-scale settling of tunedac into VTUNE
* ----------------------------------------------------------------------------

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm
* Code 511 to 512 at 2 us, 0 at 10 us, 1023 at 14 us and 0 again at 24 us.
Ven    enlev 0     {vdd}
Ren    enlev en    100
Vc0    c0lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc0    c0lev c0    100
Vc1    c1lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc1    c1lev c1    100
Vc2    c2lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc2    c2lev c2    100
Vc3    c3lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc3    c3lev c3    100
Vc4    c4lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc4    c4lev c4    100
Vc5    c5lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc5    c5lev c5    100
Vc6    c6lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc6    c6lev c6    100
Vc7    c7lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc7    c7lev c7    100
Vc8    c8lev 0     pwl(0 {vdd} 2u {vdd} 2.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc8    c8lev c8    100
Vc9    c9lev 0     pwl(0 0 2u 0 2.0001u {vdd} 10u {vdd} 10.0001u 0 14u 0 14.0001u {vdd} 24u {vdd} 24.0001u 0)
Rc9    c9lev c9    100

Xdac   en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtune pin nb vdd 0 tunedac

* VTUNE net, gates of the four network resistors
Cvt    vtune 0     0.25p

.control
set noaskquit
save v(vtune)
tran 5n 34u 0 5n
wrdata dac_settle.txt v(vtune)
.endc
.end
