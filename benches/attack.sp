PURA attack: a tone stepped over VA in the 60 kOhm range
* ----------------------------------------------------------------------------
* attack.sp  60 kOhm to 6 kOhm on the first peak over VA
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* The tone is set at SENSE in the 60 kOhm range (about 64.8 kOhm of string
* at the tap), below VA before the step and above it after, with room for
* VA's spread and the resistor corners.
.param lcoil=0.9 step_ms=4 va_mv=48 below=0.7 above=1.4
.param emf_per_mv={1m/64.8k*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Bemf    vref    emf     v = {va_mv*emf_per_mv}*(time < {step_ms*1m} ? {below} : {above})*sin(6.283185307e3*time)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ mode pins
* EN rises at 50 us, because the event model holds no output at the
* operating point, where the front end is therefore taken powered down.
* 60 kOhm by hand, then AUTO at 1 ms, so the controller takes over in
* the 60 kOhm range
Ven     en_src    0     pwl(0 0 50u 0 {50u+100n} {vdd})
Ren     en_src    en    1k
Vrange  range_src 0     {vdd}
Rrange  range_src range 1k
Vauto   auto_src  0     pwl(0 0 1m 0 {1m+20n} {vdd})
Rauto   auto_src  auto  1k
Vload   ctl_load  0     0

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.tran 1u {step_ms*1m+3m} 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
