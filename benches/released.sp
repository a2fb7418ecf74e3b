PURA released: OUT's impedance to VREF and to each rail in power-down
* ----------------------------------------------------------------------------
* released.sp  OUT released with EN low, 1 kHz
* ----------------------------------------------------------------------------

.include blocks.inc
.include ctl_logic.inc

.param lcoil=0.9

* ------------------------------------------------ cell, reference and pad
* Each node returns through its own source, so the current from OUT into
* each is read apart. The preamplifier's load is left off.
Vcell   cell      0     {vdd}
Rcell   cell      vdd   10
Vref    vref_src  0     0.6
Rref    vref_src  vref  10
Vgnd    vss       0     0
Cpad    tin       vss   20p

* ------------------------------------------------ mode pins, powered down
Ven     en_src    0     0
Ren     en_src    en    1k
Vauto   auto_src  0     0
Rauto   auto_src  auto  1k
Vclk    clk_src   0     0
Rclk    clk_src   clk   1k
Vrange  rsel      0     0
Rrange  rsel      range 1k
Cact    range_act 0     5f

* ------------------------------------------------ coil, EMF at zero
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ test voltage on OUT
* A microphone's preamplifier input holds OUT near VREF, so the test
* source sits at VREF's DC level and the fixture's load is taken off.
Vtest   out     0       dc 0.6 ac 1

Xdut    vdd vss vref tin out range auto en clk range_act pura

.control
op
let icell_na = -i(vcell)*1e9
echo "icell_na = $&icell_na"

ac lin 1 1k 1k
* current from OUT into each node, through that node's own source
let z_vref = 1/mag(i(vref))
let z_vdd = 1/mag(i(vcell))
let z_vss = 1/mag(i(vgnd))
let z_vref_mohm = z_vref/1meg
let z_vdd_mohm = z_vdd/1meg
let z_vss_mohm = z_vss/1meg
echo "z_vref_mohm = $&z_vref_mohm"
echo "z_vdd_mohm = $&z_vdd_mohm"
echo "z_vss_mohm = $&z_vss_mohm"
.endc
