* gleqa dac, VTUNE DAC transfer, supply step and loop margin
* ----------------------------------------------------------------------------
* dac.sp   every code, supply step, phase margin and off leakage of tunedac
* ----------------------------------------------------------------------------
* The loop margin reaches into tunedac by name: it opens the block's own
* feedback resistor (xdac.xrf) and closes the loop again from the bench through
* an rppd of the same size, a large inductor and a large capacitor into the
* amplifier input (xdac.x). Both stay out of the circuit until then.
* Every record carries v(fbr) - v(xdac.x), which is exactly zero at a true
* operating point. A transient-op fallback that ends with the loop-break
* inductor still charging leaves it nonzero, and the post script then fails.

* supply and reference
Vdd    vdd   0     {vdd}
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm
* The pin levels follow the supply, and the code bits follow vcode. Between
* two whole codes the bits move linearly from one code to the next, so a
* sweep in eighths of a code takes small steps and Newton converges from
* the point before, without gmin stepping.
.func bit(n, w)   {floor(n / w) - 2 * floor(n / (2 * w))}
.func blend(c)    {min(max(c - floor(c + 1e-3), 0), 1)}
.func level(c, w) {bit(floor(c + 1e-3), w) + (bit(floor(c + 1e-3) + 1, w) - bit(floor(c + 1e-3), w)) * blend(c)}
Vcode  code  0     0
Venab  enable 0    1
Ben    enlev 0     v = v(vdd) * v(enable)
Ren    enlev en    100
Bc0    c0lev 0     v = v(vdd) * level(v(code), 1)
Rc0    c0lev c0    100
Bc1    c1lev 0     v = v(vdd) * level(v(code), 2)
Rc1    c1lev c1    100
Bc2    c2lev 0     v = v(vdd) * level(v(code), 4)
Rc2    c2lev c2    100
Bc3    c3lev 0     v = v(vdd) * level(v(code), 8)
Rc3    c3lev c3    100
Bc4    c4lev 0     v = v(vdd) * level(v(code), 16)
Rc4    c4lev c4    100
Bc5    c5lev 0     v = v(vdd) * level(v(code), 32)
Rc5    c5lev c5    100
Bc6    c6lev 0     v = v(vdd) * level(v(code), 64)
Rc6    c6lev c6    100
Bc7    c7lev 0     v = v(vdd) * level(v(code), 128)
Rc7    c7lev c7    100
Bc8    c8lev 0     v = v(vdd) * level(v(code), 256)
Rc8    c8lev c8    100
Bc9    c9lev 0     v = v(vdd) * level(v(code), 512)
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

* Outside the margin step the loop-break parts are made small. Their values
* do not enter a DC solution, but at 1 kH and 1 F a transient-op fallback
* stops long before they settle.
alter lb = 1n
alter cb = 1p

* transfer, one DC sweep up and one down
* The two directions must agree, so a second state of the circuit shows up
* as a difference between them. Whole codes are every eighth point.
* Values are written in microvolts and nanoamperes, since echo keeps six digits.
dc vcode 0 1023 0.125
let up = v(vtune) * 1e6
let uperr = abs(v(fbr) - v(xdac.x)) * 1e6
dc vcode 1023 0 -0.125
let down = v(vtune) * 1e6
let downerr = abs(v(fbr) - v(xdac.x)) * 1e6
echo "code vout_up_uv vout_down_uv break_uv" > dac_codes.txt
let code = 0
let last = length(dc1.up) - 1
while code < 1024
    let at = 8 * code
    let back = last - at
    let vup = dc1.up[at]
    let vdown = dc2.down[back]
    let residual = max(dc1.uperr[at], dc2.downerr[back])
    echo "$&code $&vup $&vdown $&residual" >> dac_codes.txt
    let code = code + 1
end

* supply step and power at three codes, one supply sweep each
echo "code vdd vout_uv current_na break_uv" > dac_supply.txt
let nominal = floor((vnom - 1.08) / 0.01 + 0.5)
set nominal = $&nominal
foreach sweep 0 512 1023
    alter vcode dc = $sweep
    destroy all
    dc vdd 1.08 1.32 0.01
    let vout = v(vtune) * 1e6
    let current = i(vsdac) * 1e9
    let residual = abs(v(fbr) - v(xdac.x)) * 1e6
    foreach index 0 $nominal 24
        let supply = v(vdd)[$index]
        let level = vout[$index]
        let draw = current[$index]
        let error = residual[$index]
        echo "$sweep $&supply $&level $&draw $&error" >> dac_supply.txt
    end
end
alter vdd dc = $&vnom

* loop gain at five codes, loop broken at the amplifier input
echo "code pm_deg ugf_hz break_uv" > dac_loop.txt
alter lb = 1e3
alter cb = 1
alter @n.xdac.xrf.nr1[l] = 1
alter @n.xrb.nr1[l] = 22.5e-6
foreach sweep 0 256 512 768 1023
    alter vcode dc = $sweep
    destroy all
    op
    let residual = abs(v(fbr) - v(xdac.x)) * 1e6
    set residual = $&residual
    ac dec 40 1k 1g
    let loop = -v(fbr) / v(xdac.x)
    let loopdb = db(loop)
    let phase = 180 / pi * cph(loop)
    meas ac ugf when loopdb=0 fall=1
    meas ac phase_ugf find phase at=ugf
    let margin = 180 + phase_ugf
    echo "$sweep $&margin $&ugf $residual" >> dac_loop.txt
end
alter @n.xrb.nr1[l] = 1
alter @n.xdac.xrf.nr1[l] = 22.5e-6
alter lb = 1n
alter cb = 1p

* off leakage, VTUNE held at 0.64 V
alter venab dc = 0
alter rhold = 1k
destroy all
op
let leak = i(vhold) * 1e9
let residual = abs(v(fbr) - v(xdac.x)) * 1e6
echo "leak_na break_uv" > dac_leak.txt
echo "$&leak $&residual" >> dac_leak.txt
.endc
.end
