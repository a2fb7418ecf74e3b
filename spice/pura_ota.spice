* ----------------------------------------------------------------------------
* pura_ota.spice  Two-stage Miller OTA with nulling resistor
* ----------------------------------------------------------------------------

.subckt pura_ota VDD VSS INP INN OUT IREF

* ------------------------------------------------ bias mirror
XMBIAS  IREF    IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=4  nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58     $ unit diode, 2 uA
XMTAIL  tail    IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40    l=4  nf=10  ad=5.8    as=6.96   pd=42.9    ps=51.48    $ ten units, 20 uA, 0.16 V left at ss
XMSINK  OUT     IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=48    l=4  nf=12  ad=6.96   as=8.12   pd=51.48   ps=60.06    $ twelve units, 24 uA
* Row-end dummies, off but on the IREF bar, so no mirror finger sits at a
* diffusion edge. The one beside XMBIAS has both sides on IREF.
XMBD1   VSS     IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=4  nf=1   ad=0.58   as=1.16   pd=4.29    ps=8.58     $ lower row, east end
XMBD2   VSS     IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=4  nf=1   ad=0.58   as=1.16   pd=4.29    ps=8.58     $ upper row, west end
XMBD3   VSS     IREF    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=4  nf=1   ad=0.58   as=1.16   pd=4.29    ps=8.58     $ upper row, east end

* ------------------------------------------------ input pair
XM1A    stage1  INP     tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=320   l=2  nf=16  ad=46.4   as=58     pd=322.32  ps=402.9    $ weak inversion, gm/Id near 27
XM1B    stage1  INP     tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=320   l=2  nf=16  ad=46.4   as=58     pd=322.32  ps=402.9    $ quad half, area for flicker and offset
XM2A    mirror  INN     tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=320   l=2  nf=16  ad=46.4   as=58     pd=322.32  ps=402.9    $ as XM1A, 5 pF on TIN with XM2B
XM2B    mirror  INN     tail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=320   l=2  nf=16  ad=46.4   as=58     pd=322.32  ps=402.9    $ as XM1B

* ------------------------------------------------ mirror load
XM3     mirror  mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=128   l=8  nf=8   ad=18.56  as=23.2   pd=130.32  ps=162.9    $ long L for flicker, 0.75 V of gate at ss
XM4     stage1  mirror  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=128   l=8  nf=8   ad=18.56  as=23.2   pd=130.32  ps=162.9    $ as XM3

* ------------------------------------------------ second stage
* XM6 runs at the loads' current density, so stage1 rests at the mirror
* voltage over every corner. A wider XM6 raises gm2 but leaves the pair
* with a systematic offset of several mV, because its gain is under 100.
XM6     OUT     stage1  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=76.8  l=2  nf=6   ad=11.14  as=16.7   pd=77.96   ps=116.94   $ 2.4 times the load W/L, gm2 near 260 uS

* ------------------------------------------------ compensation
* The nulling resistor is about 4/gm2, not 1.5/gm2. Its zero near 0.7 MHz
* leads the second pole and the mirror pole of the long loads (about 2 MHz).
XRZ     stage1  nz      VSS        sky130_fd_pr__res_high_po    w=1.41  l=64                                                      $ 15 kOhm, tracks gm2 through the reference
* XCC is stacked: the m3_1 half has its top plate (met4) on nz and its
* bottom plate (met3) on OUT, the m3_2 half its top plate (met5) on OUT, so
* nz lies between two plates of the driven output.
XCC1    nz      OUT                sky130_fd_pr__cap_mim_m3_1   w=28.72 l=28.72 m=6                                               $ 10 pF, bottom plate on the driven output
XCC2    OUT     nz                 sky130_fd_pr__cap_mim_m3_2   w=28.72 l=28.72 m=6                                               $ 10 pF over XCC1, same capacitance per area in the kit

.ends pura_ota
