* gleqa dac, VTUNE DAC transfer, supply step and loop margin
* ----------------------------------------------------------------------------
* dac.sp   every code, supply step, phase margin and off leakage of tunedac
* ----------------------------------------------------------------------------
* The loop margin reaches into tunedac by name: it opens the block's own
* feedback resistor (xdac.xrf) and closes the loop again from the bench through
* an rppd of the same size, a large inductor and a large capacitor into the
* amplifier input (xdac.x). Both stay out of the circuit until then.

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm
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
Vc9    c9lev 0     0
Rc9    c9lev c9    100

* DAC on its own supply branch
Vsdac  vdd   sdac  0
Xdac   en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtune nb sdac 0 tunedac

* VTUNE net, gates of the four network resistors
Cvt    vtune 0     0.25p

* off-state hold, 1 Tohm until the leakage step
Vhold  hold  0     0.64
Rhold  hold  vtune 1e12

* loop break, opened until the margin step
Xrb    vtune fbr   0     rppd  w=0.5u l=22.5u
Lb     fbr   xdac.x 1e3
Cb     xdac.x inj  1
Vinj   inj   0     dc 0 ac 1

.csparam vnom = {vdd}

.control
set noaskquit
alter @n.xrb.nr1[l] = 1
let vsup = vnom

* transfer, one operating point a code
* Each point starts from an empty plot list, so a point that fails to
* converge leaves no v(vtune) and the record breaks.
* Values are written in microvolts and nanoamperes, since echo keeps six digits.
echo "code vout_uv" > dac_codes.txt
let code = 0
while code < 1024
    let level = vsup * (floor(code / 1) - 2 * floor(code / 2))
    alter vc0 dc = $&level
    let level = vsup * (floor(code / 2) - 2 * floor(code / 4))
    alter vc1 dc = $&level
    let level = vsup * (floor(code / 4) - 2 * floor(code / 8))
    alter vc2 dc = $&level
    let level = vsup * (floor(code / 8) - 2 * floor(code / 16))
    alter vc3 dc = $&level
    let level = vsup * (floor(code / 16) - 2 * floor(code / 32))
    alter vc4 dc = $&level
    let level = vsup * (floor(code / 32) - 2 * floor(code / 64))
    alter vc5 dc = $&level
    let level = vsup * (floor(code / 64) - 2 * floor(code / 128))
    alter vc6 dc = $&level
    let level = vsup * (floor(code / 128) - 2 * floor(code / 256))
    alter vc7 dc = $&level
    let level = vsup * (floor(code / 256) - 2 * floor(code / 512))
    alter vc8 dc = $&level
    let level = vsup * (floor(code / 512) - 2 * floor(code / 1024))
    alter vc9 dc = $&level
    destroy all
    op
    let vout = v(vtune) * 1e6
    echo "$&code $&vout" >> dac_codes.txt
    let code = code + 1
end

* supply step and power at three codes
echo "code vdd vout_uv current_na" > dac_supply.txt
foreach sweep 0 512 1023
    let code = $sweep
    foreach supply 0 1.08 1.32
        let vsup = $supply
        if vsup = 0
            let vsup = vnom
        end
        alter vdd dc = $&vsup
        alter ven dc = $&vsup
    let level = vsup * (floor(code / 1) - 2 * floor(code / 2))
    alter vc0 dc = $&level
    let level = vsup * (floor(code / 2) - 2 * floor(code / 4))
    alter vc1 dc = $&level
    let level = vsup * (floor(code / 4) - 2 * floor(code / 8))
    alter vc2 dc = $&level
    let level = vsup * (floor(code / 8) - 2 * floor(code / 16))
    alter vc3 dc = $&level
    let level = vsup * (floor(code / 16) - 2 * floor(code / 32))
    alter vc4 dc = $&level
    let level = vsup * (floor(code / 32) - 2 * floor(code / 64))
    alter vc5 dc = $&level
    let level = vsup * (floor(code / 64) - 2 * floor(code / 128))
    alter vc6 dc = $&level
    let level = vsup * (floor(code / 128) - 2 * floor(code / 256))
    alter vc7 dc = $&level
    let level = vsup * (floor(code / 256) - 2 * floor(code / 512))
    alter vc8 dc = $&level
    let level = vsup * (floor(code / 512) - 2 * floor(code / 1024))
    alter vc9 dc = $&level
        destroy all
        op
        let vout = v(vtune) * 1e6
        let current = i(vsdac) * 1e9
        echo "$&code $&vsup $&vout $&current" >> dac_supply.txt
    end
end
let vsup = vnom
alter vdd dc = $&vsup
alter ven dc = $&vsup

* loop gain at five codes, loop broken at the amplifier input
echo "code pm_deg ugf_hz" > dac_loop.txt
alter @n.xdac.xrf.nr1[l] = 1
alter @n.xrb.nr1[l] = 22.5e-6
foreach sweep 0 256 512 768 1023
    let code = $sweep
    let level = vsup * (floor(code / 1) - 2 * floor(code / 2))
    alter vc0 dc = $&level
    let level = vsup * (floor(code / 2) - 2 * floor(code / 4))
    alter vc1 dc = $&level
    let level = vsup * (floor(code / 4) - 2 * floor(code / 8))
    alter vc2 dc = $&level
    let level = vsup * (floor(code / 8) - 2 * floor(code / 16))
    alter vc3 dc = $&level
    let level = vsup * (floor(code / 16) - 2 * floor(code / 32))
    alter vc4 dc = $&level
    let level = vsup * (floor(code / 32) - 2 * floor(code / 64))
    alter vc5 dc = $&level
    let level = vsup * (floor(code / 64) - 2 * floor(code / 128))
    alter vc6 dc = $&level
    let level = vsup * (floor(code / 128) - 2 * floor(code / 256))
    alter vc7 dc = $&level
    let level = vsup * (floor(code / 256) - 2 * floor(code / 512))
    alter vc8 dc = $&level
    let level = vsup * (floor(code / 512) - 2 * floor(code / 1024))
    alter vc9 dc = $&level
    destroy all
    ac dec 40 1k 1g
    let loop = -v(fbr) / v(xdac.x)
    let loopdb = db(loop)
    let phase = 180 / pi * cph(loop)
    meas ac ugf when loopdb=0 fall=1
    meas ac phase_ugf find phase at=ugf
    let margin = 180 + phase_ugf
    echo "$&code $&margin $&ugf" >> dac_loop.txt
end
alter @n.xrb.nr1[l] = 1
alter @n.xdac.xrf.nr1[l] = 22.5e-6

* off leakage, VTUNE held at 0.64 V
alter ven dc = 0
alter rhold = 1k
destroy all
op
let leak = i(vhold) * 1e9
echo "leak_na" > dac_leak.txt
echo "$&leak" >> dac_leak.txt
.endc
.end
