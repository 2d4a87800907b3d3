* gleqa dac_start, VTUNE DAC start-up from a supply ramp
* ----------------------------------------------------------------------------
* dac_start.sp   tunedac output after a 1 us VDD ramp from 0
* ----------------------------------------------------------------------------

* supply ramp and reference
* The operating points take the DC value, the transients the ramp.
Vdd    vdd   0     dc {vdd} pwl(0 0 1u {vdd})
Iref   vdd   iref  50u
Xbias  iref  nb    vcg   vcs   vpair vp    vdd 0 bias

* enable and code pins through 100 ohm, all code bits equal to vselect
Vselect select 0   0
Ren    vdd   en    100
Bcode  codelev 0   v = v(vdd) * v(select)
Rc0    codelev c0  100
Rc1    codelev c1  100
Rc2    codelev c2  100
Rc3    codelev c3  100
Rc4    codelev c4  100
Rc5    codelev c5  100
Rc6    codelev c6  100
Rc7    codelev c7  100
Rc8    codelev c8  100
Rc9    codelev c9  100

Xdac   en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vtune pin nb vdd 0 tunedac

* VTUNE net, gates of the four network resistors
Cvt    vtune 0     0.25p

.control
set noaskquit
save v(vtune)

* ramp at code 0, then at code 1023
* Both transients start with every node at 0 V, as the part does at power-up.
* Steps of at most 100 ps follow a ring far above the loop's unity-gain
* frequency, which 5 ns steps hid. The record ends 0.4 us after the check.
tran 100p 3.4u 0 100p uic
wrdata dac_start_0.txt v(vtune)
alter vselect dc = 1
tran 100p 3.4u 0 100p uic
wrdata dac_start_1023.txt v(vtune)

* operating points at the full supply, the reference for the ramp
* Each starts from reset, the state of a fresh run, since an operating point
* from nothing after other analyses has needed ngspice's transient fallback.
* Values are written in microvolts, since echo keeps six digits.
echo "code vout_uv" > dac_start_op.txt
reset
op
let vout = v(vtune) * 1e6
echo "0 $&vout" >> dac_start_op.txt
reset
alter vselect dc = 1
op
let vout = v(vtune) * 1e6
echo "1023 $&vout" >> dac_start_op.txt
.endc
.end
