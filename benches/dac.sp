* gleqa dac, VTUNE generator transfer, supply step, loop gain and off leakage
* ----------------------------------------------------------------------------
* dac.sp   every code, supply step, loop gain and off leakage of tunedac
* ----------------------------------------------------------------------------
* The loop gain reaches into tunedac by name: its 0 V source xdac.vloop sits
* between the replica drain (xdac.dr, the return side) and the amplifier's
* input gate (xdac.dri, the forward side). One AC run drives it as a series
* voltage, a second one drives the current source Iinj into xdac.dr, and
* the post script joins the two (Middlebrook's double injection).
* Every record of the generator on carries v(xdac.dri) - v(xdac.vref), the
* amplifier's input, which a regulating loop holds near zero. An operating
* point that starts from nothing may come from ngspice's transient fallback,
* whose end need not be a DC solution: each such point is either followed by
* a sweep whose recorded points come from the points before them, or checked
* against the code sweeps, whose directions check each other.

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm
* The pin levels follow the supply, and the code bits follow vcode, which
* steps in quarters of a code. Between two whole codes the bits already
* stand at the code that the sweep goes to: the next one up when vdir is 1,
* the next one down when it is 0.
.func bit(n, w)          {floor(n / w) - 2 * floor(n / (2 * w))}
.func whole(c)           {floor(c + 1e-3)}
.func between(c)         {min(max((c - whole(c)) * 1e3, 0), 1)}
.func dest(c, d)         {whole(c) + d * between(c)}
.func origin(c, d)       {whole(c) + 1 - d}
.func later(c, d)        {between(c) * min(max((d * (c - whole(c)) + (1 - d) * (1 - c + whole(c)) - 0.4) * 1e3, 0), 1)}
.func segment(n, s)      {min(max(floor(n / 32) - s + 1, 0), 1)}
.func rises(c, d, w)     {max(bit(dest(c, d), w) - bit(origin(c, d), w), 0)}
.func falls(c, d, w)     {max(bit(origin(c, d), w) - bit(dest(c, d), w), 0)}
.func segrises(c, d, s)  {max(segment(dest(c, d), s) - segment(origin(c, d), s), 0)}
.func segfalls(c, d, s)  {max(segment(origin(c, d), s) - segment(dest(c, d), s), 0)}
Vcode  code  0     0
Vdir   dir   0     1
Venab  enable 0    1
Ben    enlev 0     v = v(vdd) * v(enable)
Ren    enlev en    100
Bc0    c0lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 1)
Rc0    c0lev c0    100
Bc1    c1lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 2)
Rc1    c1lev c1    100
Bc2    c2lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 4)
Rc2    c2lev c2    100
Bc3    c3lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 8)
Rc3    c3lev c3    100
Bc4    c4lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 16)
Rc4    c4lev c4    100
Bc5    c5lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 32)
Rc5    c5lev c5    100
Bc6    c6lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 64)
Rc6    c6lev c6    100
Bc7    c7lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 128)
Rc7    c7lev c7    100
Bc8    c8lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 256)
Rc8    c8lev c8    100
Bc9    c9lev 0     v = v(vdd) * bit(dest(v(code), v(dir)), 512)
Rc9    c9lev c9    100

* generator on its own supply branch
Vsdac  vdd   sdac  0
Xdac   en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtune pin nb sdac 0 tunedac

* VTUNE net, gates of the four network resistors
Cvt    vtune 0     0.25p

* VTUNE pin, held at 0.64 V through 1 Tohm until the leakage step
Vhold  hold  0     0.64
Rhold  hold  pin   1e12

* current injection at the loop probe, off until its AC run
Iinj   0     xdac.dr dc 0 ac 0

* continuation aid, zero at every whole code
* When a unit source's switch turns on or off, its drain (xdac.b0 to b4,
* xdac.s01 to s31) swings between VDD and the replica drain. From one sweep
* point to the next Newton does not follow that swing, since the kit's PSP
* models carry no voltage limiting: nearly every code went through gmin
* stepping, five to eight minutes a run at the corners. Between two whole
* codes a 1 mS conductance therefore holds the drain of each source whose
* state changes: at the replica drain for the first quarter step (the
* switches move with no voltage across them), then at its new state, the
* replica drain if it turns on and VDD if it turns off. At whole codes every
* one carries no current and has no conductance, so the recorded points are
* the circuit's own: a sweep of codes 200 to 328 with and without the aid
* agreed within 1 nV at tt. A source that a patched netlist switches from
* another code bit only loses its aid, and its sweep slows down.
Bhr0   xdac.b0 xdac.dr i = 1e-3 * between(v(code)) * (rises(v(code), v(dir), 1) + falls(v(code), v(dir), 1) * (1 - later(v(code), v(dir)))) * (v(xdac.b0) - v(xdac.dr))
Bhv0   xdac.b0 sdac    i = 1e-3 * falls(v(code), v(dir), 1) * later(v(code), v(dir)) * (v(xdac.b0) - v(sdac))
Bhr1   xdac.b1 xdac.dr i = 1e-3 * between(v(code)) * (rises(v(code), v(dir), 2) + falls(v(code), v(dir), 2) * (1 - later(v(code), v(dir)))) * (v(xdac.b1) - v(xdac.dr))
Bhv1   xdac.b1 sdac    i = 1e-3 * falls(v(code), v(dir), 2) * later(v(code), v(dir)) * (v(xdac.b1) - v(sdac))
Bhr2   xdac.b2 xdac.dr i = 1e-3 * between(v(code)) * (rises(v(code), v(dir), 4) + falls(v(code), v(dir), 4) * (1 - later(v(code), v(dir)))) * (v(xdac.b2) - v(xdac.dr))
Bhv2   xdac.b2 sdac    i = 1e-3 * falls(v(code), v(dir), 4) * later(v(code), v(dir)) * (v(xdac.b2) - v(sdac))
Bhr3   xdac.b3 xdac.dr i = 1e-3 * between(v(code)) * (rises(v(code), v(dir), 8) + falls(v(code), v(dir), 8) * (1 - later(v(code), v(dir)))) * (v(xdac.b3) - v(xdac.dr))
Bhv3   xdac.b3 sdac    i = 1e-3 * falls(v(code), v(dir), 8) * later(v(code), v(dir)) * (v(xdac.b3) - v(sdac))
Bhr4   xdac.b4 xdac.dr i = 1e-3 * between(v(code)) * (rises(v(code), v(dir), 16) + falls(v(code), v(dir), 16) * (1 - later(v(code), v(dir)))) * (v(xdac.b4) - v(xdac.dr))
Bhv4   xdac.b4 sdac    i = 1e-3 * falls(v(code), v(dir), 16) * later(v(code), v(dir)) * (v(xdac.b4) - v(sdac))
Bsr01  xdac.s01 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 1) + segfalls(v(code), v(dir), 1) * (1 - later(v(code), v(dir)))) * (v(xdac.s01) - v(xdac.dr))
Bsv01  xdac.s01 sdac    i = 1e-3 * segfalls(v(code), v(dir), 1) * later(v(code), v(dir)) * (v(xdac.s01) - v(sdac))
Bsr02  xdac.s02 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 2) + segfalls(v(code), v(dir), 2) * (1 - later(v(code), v(dir)))) * (v(xdac.s02) - v(xdac.dr))
Bsv02  xdac.s02 sdac    i = 1e-3 * segfalls(v(code), v(dir), 2) * later(v(code), v(dir)) * (v(xdac.s02) - v(sdac))
Bsr03  xdac.s03 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 3) + segfalls(v(code), v(dir), 3) * (1 - later(v(code), v(dir)))) * (v(xdac.s03) - v(xdac.dr))
Bsv03  xdac.s03 sdac    i = 1e-3 * segfalls(v(code), v(dir), 3) * later(v(code), v(dir)) * (v(xdac.s03) - v(sdac))
Bsr04  xdac.s04 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 4) + segfalls(v(code), v(dir), 4) * (1 - later(v(code), v(dir)))) * (v(xdac.s04) - v(xdac.dr))
Bsv04  xdac.s04 sdac    i = 1e-3 * segfalls(v(code), v(dir), 4) * later(v(code), v(dir)) * (v(xdac.s04) - v(sdac))
Bsr05  xdac.s05 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 5) + segfalls(v(code), v(dir), 5) * (1 - later(v(code), v(dir)))) * (v(xdac.s05) - v(xdac.dr))
Bsv05  xdac.s05 sdac    i = 1e-3 * segfalls(v(code), v(dir), 5) * later(v(code), v(dir)) * (v(xdac.s05) - v(sdac))
Bsr06  xdac.s06 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 6) + segfalls(v(code), v(dir), 6) * (1 - later(v(code), v(dir)))) * (v(xdac.s06) - v(xdac.dr))
Bsv06  xdac.s06 sdac    i = 1e-3 * segfalls(v(code), v(dir), 6) * later(v(code), v(dir)) * (v(xdac.s06) - v(sdac))
Bsr07  xdac.s07 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 7) + segfalls(v(code), v(dir), 7) * (1 - later(v(code), v(dir)))) * (v(xdac.s07) - v(xdac.dr))
Bsv07  xdac.s07 sdac    i = 1e-3 * segfalls(v(code), v(dir), 7) * later(v(code), v(dir)) * (v(xdac.s07) - v(sdac))
Bsr08  xdac.s08 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 8) + segfalls(v(code), v(dir), 8) * (1 - later(v(code), v(dir)))) * (v(xdac.s08) - v(xdac.dr))
Bsv08  xdac.s08 sdac    i = 1e-3 * segfalls(v(code), v(dir), 8) * later(v(code), v(dir)) * (v(xdac.s08) - v(sdac))
Bsr09  xdac.s09 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 9) + segfalls(v(code), v(dir), 9) * (1 - later(v(code), v(dir)))) * (v(xdac.s09) - v(xdac.dr))
Bsv09  xdac.s09 sdac    i = 1e-3 * segfalls(v(code), v(dir), 9) * later(v(code), v(dir)) * (v(xdac.s09) - v(sdac))
Bsr10  xdac.s10 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 10) + segfalls(v(code), v(dir), 10) * (1 - later(v(code), v(dir)))) * (v(xdac.s10) - v(xdac.dr))
Bsv10  xdac.s10 sdac    i = 1e-3 * segfalls(v(code), v(dir), 10) * later(v(code), v(dir)) * (v(xdac.s10) - v(sdac))
Bsr11  xdac.s11 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 11) + segfalls(v(code), v(dir), 11) * (1 - later(v(code), v(dir)))) * (v(xdac.s11) - v(xdac.dr))
Bsv11  xdac.s11 sdac    i = 1e-3 * segfalls(v(code), v(dir), 11) * later(v(code), v(dir)) * (v(xdac.s11) - v(sdac))
Bsr12  xdac.s12 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 12) + segfalls(v(code), v(dir), 12) * (1 - later(v(code), v(dir)))) * (v(xdac.s12) - v(xdac.dr))
Bsv12  xdac.s12 sdac    i = 1e-3 * segfalls(v(code), v(dir), 12) * later(v(code), v(dir)) * (v(xdac.s12) - v(sdac))
Bsr13  xdac.s13 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 13) + segfalls(v(code), v(dir), 13) * (1 - later(v(code), v(dir)))) * (v(xdac.s13) - v(xdac.dr))
Bsv13  xdac.s13 sdac    i = 1e-3 * segfalls(v(code), v(dir), 13) * later(v(code), v(dir)) * (v(xdac.s13) - v(sdac))
Bsr14  xdac.s14 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 14) + segfalls(v(code), v(dir), 14) * (1 - later(v(code), v(dir)))) * (v(xdac.s14) - v(xdac.dr))
Bsv14  xdac.s14 sdac    i = 1e-3 * segfalls(v(code), v(dir), 14) * later(v(code), v(dir)) * (v(xdac.s14) - v(sdac))
Bsr15  xdac.s15 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 15) + segfalls(v(code), v(dir), 15) * (1 - later(v(code), v(dir)))) * (v(xdac.s15) - v(xdac.dr))
Bsv15  xdac.s15 sdac    i = 1e-3 * segfalls(v(code), v(dir), 15) * later(v(code), v(dir)) * (v(xdac.s15) - v(sdac))
Bsr16  xdac.s16 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 16) + segfalls(v(code), v(dir), 16) * (1 - later(v(code), v(dir)))) * (v(xdac.s16) - v(xdac.dr))
Bsv16  xdac.s16 sdac    i = 1e-3 * segfalls(v(code), v(dir), 16) * later(v(code), v(dir)) * (v(xdac.s16) - v(sdac))
Bsr17  xdac.s17 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 17) + segfalls(v(code), v(dir), 17) * (1 - later(v(code), v(dir)))) * (v(xdac.s17) - v(xdac.dr))
Bsv17  xdac.s17 sdac    i = 1e-3 * segfalls(v(code), v(dir), 17) * later(v(code), v(dir)) * (v(xdac.s17) - v(sdac))
Bsr18  xdac.s18 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 18) + segfalls(v(code), v(dir), 18) * (1 - later(v(code), v(dir)))) * (v(xdac.s18) - v(xdac.dr))
Bsv18  xdac.s18 sdac    i = 1e-3 * segfalls(v(code), v(dir), 18) * later(v(code), v(dir)) * (v(xdac.s18) - v(sdac))
Bsr19  xdac.s19 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 19) + segfalls(v(code), v(dir), 19) * (1 - later(v(code), v(dir)))) * (v(xdac.s19) - v(xdac.dr))
Bsv19  xdac.s19 sdac    i = 1e-3 * segfalls(v(code), v(dir), 19) * later(v(code), v(dir)) * (v(xdac.s19) - v(sdac))
Bsr20  xdac.s20 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 20) + segfalls(v(code), v(dir), 20) * (1 - later(v(code), v(dir)))) * (v(xdac.s20) - v(xdac.dr))
Bsv20  xdac.s20 sdac    i = 1e-3 * segfalls(v(code), v(dir), 20) * later(v(code), v(dir)) * (v(xdac.s20) - v(sdac))
Bsr21  xdac.s21 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 21) + segfalls(v(code), v(dir), 21) * (1 - later(v(code), v(dir)))) * (v(xdac.s21) - v(xdac.dr))
Bsv21  xdac.s21 sdac    i = 1e-3 * segfalls(v(code), v(dir), 21) * later(v(code), v(dir)) * (v(xdac.s21) - v(sdac))
Bsr22  xdac.s22 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 22) + segfalls(v(code), v(dir), 22) * (1 - later(v(code), v(dir)))) * (v(xdac.s22) - v(xdac.dr))
Bsv22  xdac.s22 sdac    i = 1e-3 * segfalls(v(code), v(dir), 22) * later(v(code), v(dir)) * (v(xdac.s22) - v(sdac))
Bsr23  xdac.s23 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 23) + segfalls(v(code), v(dir), 23) * (1 - later(v(code), v(dir)))) * (v(xdac.s23) - v(xdac.dr))
Bsv23  xdac.s23 sdac    i = 1e-3 * segfalls(v(code), v(dir), 23) * later(v(code), v(dir)) * (v(xdac.s23) - v(sdac))
Bsr24  xdac.s24 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 24) + segfalls(v(code), v(dir), 24) * (1 - later(v(code), v(dir)))) * (v(xdac.s24) - v(xdac.dr))
Bsv24  xdac.s24 sdac    i = 1e-3 * segfalls(v(code), v(dir), 24) * later(v(code), v(dir)) * (v(xdac.s24) - v(sdac))
Bsr25  xdac.s25 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 25) + segfalls(v(code), v(dir), 25) * (1 - later(v(code), v(dir)))) * (v(xdac.s25) - v(xdac.dr))
Bsv25  xdac.s25 sdac    i = 1e-3 * segfalls(v(code), v(dir), 25) * later(v(code), v(dir)) * (v(xdac.s25) - v(sdac))
Bsr26  xdac.s26 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 26) + segfalls(v(code), v(dir), 26) * (1 - later(v(code), v(dir)))) * (v(xdac.s26) - v(xdac.dr))
Bsv26  xdac.s26 sdac    i = 1e-3 * segfalls(v(code), v(dir), 26) * later(v(code), v(dir)) * (v(xdac.s26) - v(sdac))
Bsr27  xdac.s27 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 27) + segfalls(v(code), v(dir), 27) * (1 - later(v(code), v(dir)))) * (v(xdac.s27) - v(xdac.dr))
Bsv27  xdac.s27 sdac    i = 1e-3 * segfalls(v(code), v(dir), 27) * later(v(code), v(dir)) * (v(xdac.s27) - v(sdac))
Bsr28  xdac.s28 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 28) + segfalls(v(code), v(dir), 28) * (1 - later(v(code), v(dir)))) * (v(xdac.s28) - v(xdac.dr))
Bsv28  xdac.s28 sdac    i = 1e-3 * segfalls(v(code), v(dir), 28) * later(v(code), v(dir)) * (v(xdac.s28) - v(sdac))
Bsr29  xdac.s29 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 29) + segfalls(v(code), v(dir), 29) * (1 - later(v(code), v(dir)))) * (v(xdac.s29) - v(xdac.dr))
Bsv29  xdac.s29 sdac    i = 1e-3 * segfalls(v(code), v(dir), 29) * later(v(code), v(dir)) * (v(xdac.s29) - v(sdac))
Bsr30  xdac.s30 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 30) + segfalls(v(code), v(dir), 30) * (1 - later(v(code), v(dir)))) * (v(xdac.s30) - v(xdac.dr))
Bsv30  xdac.s30 sdac    i = 1e-3 * segfalls(v(code), v(dir), 30) * later(v(code), v(dir)) * (v(xdac.s30) - v(sdac))
Bsr31  xdac.s31 xdac.dr i = 1e-3 * between(v(code)) * (segrises(v(code), v(dir), 31) + segfalls(v(code), v(dir), 31) * (1 - later(v(code), v(dir)))) * (v(xdac.s31) - v(xdac.dr))
Bsv31  xdac.s31 sdac    i = 1e-3 * segfalls(v(code), v(dir), 31) * later(v(code), v(dir)) * (v(xdac.s31) - v(sdac))

.csparam vnom = {vdd}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* transfer, one DC sweep up and one down
* The two directions must agree, so a second state of the circuit shows up
* as a difference between them. Whole codes are every fourth point, and each
* row carries the code that either sweep stood at there.
* Values are written in microvolts, since echo keeps six digits.
alter vdir dc = 1
dc vcode 0 1023 0.25
let up = v(vtune) * 1e6
let upin = (v(xdac.dri) - v(xdac.vref)) * 1e6
let upcode = v(code)
alter vdir dc = 0
dc vcode 1023 0 -0.25
let down = v(vtune) * 1e6
let downin = (v(xdac.dri) - v(xdac.vref)) * 1e6
let downcode = v(code)
echo "code code_up code_down vout_up_uv vout_down_uv input_up_uv input_down_uv" > dac_codes.txt
let code = 0
let last = length(dc1.up) - 1
while code < 1024
    let at = 4 * code
    let back = last - at
    let cup = dc1.upcode[at]
    let cdown = dc2.downcode[back]
    let vup = dc1.up[at]
    let vdown = dc2.down[back]
    let inup = dc1.upin[at]
    let indown = dc2.downin[back]
    echo "$&code $&cup $&cdown $&vup $&vdown $&inup $&indown" >> dac_codes.txt
    let code = code + 1
end

* supply step and current at three codes
* Each code's first operating point starts from nothing. reset first returns
* the circuit to the state of a fresh run (and keeps the sample's mismatch):
* after the code sweeps, such a point at code 512 at slow_cold needed
* ngspice's transient fallback, and once failed. Each of the two DC sweeps
* starts 10 mV on the far side of the corner's own supply and goes to 10 mV
* beyond a supply end, and its first point is not recorded: at slow_cold,
* code 512, that point lay 1.06 LSB from the code sweep while the next one
* agreed. The row at the corner's own supply of the first sweep carries 1 in
* the last column, and the post script checks it against the code sweep.
echo "code vdd vout_uv current_na input_uv corner" > dac_supply.txt
foreach sweep 0 512 1023
    reset
    alter vcode dc = $sweep
    set flag = 1
    foreach stop 1.33 1.07
        destroy all
        if $stop > $&vnom
            let start = vnom - 0.01
            dc vdd $&start $stop 0.01
        else
            let start = vnom + 0.01
            dc vdd $&start $stop -0.01
        end
        let vout = v(vtune) * 1e6
        let current = i(vsdac) * 1e9
        let input = (v(xdac.dri) - v(xdac.vref)) * 1e6
        let index = 1
        while index < length(vout)
            let supply = v(vdd)[index]
            let level = vout[index]
            let draw = current[index]
            let error = input[index]
            echo "$sweep $&supply $&level $&draw $&error $flag" >> dac_supply.txt
            set flag = 0
            let index = index + 1
        end
    end
end

* loop gain at three codes, two injections each
* Each code starts from reset, as above, and reaches its operating point
* through a short supply sweep, whose end the op below starts from. That op,
* which each AC run repeats, gives the amplifier's input and VTUNE,
* which the post script checks against the code sweep. The first AC run drives the series voltage of xdac.vloop, the
* second the current of Iinj into the return side; each wrdata file holds
* frequency, then real and imaginary parts of every vector.
echo "code input_uv vout_uv" > dac_loop_op.txt
foreach sweep 0 512 1023
    reset
    alter vcode dc = $sweep
    let start = vnom - 0.01
    dc vdd $&start $&vnom 0.01
    destroy all
    op
    let input = (v(xdac.dri) - v(xdac.vref)) * 1e6
    let vout = v(vtune) * 1e6
    echo "$sweep $&input $&vout" >> dac_loop_op.txt
    alter @v.xdac.vloop[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 10 1g
    wrdata dac_loop_v_{$sweep}.txt v(xdac.dr) v(xdac.dri) v(vtune) v(xdac.vref)
    alter @v.xdac.vloop[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 10 1g
    wrdata dac_loop_i_{$sweep}.txt i(v.xdac.vloop)
    alter @iinj[acmag] = 0
end

* off leakage, DACEN low and the VTUNE pin held at 0.64 V
* The pin is swept up to 0.64 V, so that the recorded point follows from the
* ones before it. VTUNE, the network's gate node, sits below the pin by the
* leakage times the pin resistor.
reset
alter venab dc = 0
alter rhold = 1k
destroy all
dc vhold 0.6 0.64 0.01
let end = length(v(pin)) - 1
let hold = v(hold)[end]
let leak = i(vhold)[end] * 1e9
let drop = (v(pin)[end] - v(vtune)[end]) * 1e6
echo "hold_v leak_na drop_uv" > dac_leak.txt
echo "$&hold $&leak $&drop" >> dac_leak.txt
.endc
.end
