* ----------------------------------------------------------------------------
* pura_bias.spice  Beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------

.subckt pura_bias VDD VSS IREF IDET EN

* ------------------------------------------------ PMOS mirror
XMP1   pgate   pgate  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32   l=8   nf=8  ad=4.64    as=4.64    pd=34.32   ps=34.32    $ 0.25 uA/sq, 0.66 V of gate at ss, 0 C
XMP2   ngate   pgate  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32   l=8   nf=8  ad=4.64    as=4.64    pd=34.32   ps=34.32    $ matches XMP1
XMP3   cgate   pgate  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=16   l=8   nf=4  ad=2.32    as=2.32    pd=17.16   ps=17.16    $ half a branch for the cascode bias
XMOUT  IREF    pgate  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=64   l=8   nf=16 ad=9.28    as=9.28    pd=68.64   ps=68.64    $ 2:1 gives 2 uA, 8 um holds the supply shift under 2.5%
XMDET  IDET    pgate  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32   l=8   nf=8  ad=4.64    as=4.64    pd=34.32   ps=34.32    $ 1:1, the detector's 1 uA
XMDP   VDD     VDD    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=32   l=2   nf=8  ad=9.28    as=4.64    pd=68.64   ps=34.32    $ row-end dummies, 2 um keeps the shift of IREF under 0.5%

* ------------------------------------------------ NMOS pair
* XMN1 is cascoded because its drain follows the supply. Without the cascode
* its drain-induced threshold shift moved the current about 7% from 1.1 to 1.6 V.
XMN2   ngate   ngate  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=50   l=2   nf=2  ad=7.25    as=7.25    pd=50.58   ps=50.58    $ 40 nA/sq, gm/Id near 26 V^-1
XMN1   drain1  ngate  rtop    VSS  sky130_fd_pr__nfet_01v8_lvt  w=400  l=2   nf=16 ad=58      as=58      pd=404.64  ps=404.64   $ eight times XMN2
XMDNE  rtop    VSS    rtop    VSS  sky130_fd_pr__nfet_01v8_lvt  w=50   l=2   nf=2  ad=14.5    as=7.25    pd=101.16  ps=50.58    $ dummies at the ends of the pair's diffusion
XMDNI  rtop    VSS    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=50   l=2   nf=2  ad=7.25    as=7.25    pd=50.58   ps=50.58    $ dummies between XMN1's halves and XMN2, whose sources differ
XMC1   pgate   cgate  drain1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=50   l=1   nf=2  ad=7.25    as=14.5    pd=50.58   ps=101.16   $ wide, leaves 0.25 V across itself at ss, 1.1 V
XMCB   cgate   cgate  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=1    l=8   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ narrow diode puts drain1 near 0.2 V

* ------------------------------------------------ reference resistor
XR1    rtop    rmid1  VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ 61 kOhm in four strips, 1 uA a branch at tt
XR2    rmid1   rmid2  VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ identical strip
XR3    rmid2   rmid3  VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ identical strip
XR4    rmid3   VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ identical strip
XRD1   VSS     VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ dummy, left end of the row
XRD2   VSS     VSS    VSS  sky130_fd_pr__res_high_po  w=1.41  l=65.32    $ dummy, right end of the row

* ------------------------------------------------ start-up leg
* The pull-up gates sit on ngate, so the stack is fully on only while the
* reference is off and draws at most about 60 nA once it runs.
XMSEN  pull0   enb    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ opens the leg in power-down, 20 times stronger than one pull-up
XMSP1  pull1   ngate  pull0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ long and narrow, weak pull-up
XMSP2  pull2   ngate  pull1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP3  pull3   ngate  pull2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP4  pull4   ngate  pull3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP5  pull5   ngate  pull4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP6  pull6   ngate  pull5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP7  pull7   ngate  pull6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSP8  kick    ngate  pull7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ as XMSP1
XMSD   kick    ngate  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=10   l=2   nf=2  ad=1.45    as=2.9     pd=10.58   ps=21.16    $ a fifth of XMN2, holds kick under 10 mV
XMSK   pgate   kick   VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ pulls the mirror gates down, pA when off

XMSKL  kick    enb    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ holds the kicker off in power-down, nA of leakage when off

* ------------------------------------------------ power-down
* EN low pulls the mirror gates to VDD and the pair's gates to VSS, so no
* branch conducts. The keeper is on only while EN is low, so a floating EN
* falls into power-down and a driven EN high draws nothing through it.
XMENP  enb     EN     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.0609  pd=1.42    ps=0.71     $ EN inverter, drives four small gates
XMENN  enb     EN     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ EN inverter
XMKEEP EN      enb    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=8   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ weak pull-down of EN, under 0.1 uA against the 1 kOhm drive
XMPDP  pgate   EN     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.0609  pd=1.42    ps=0.71     $ mirrors off, shares its source with XMENP
XMPDN  ngate   enb    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42     $ pair off

.ends pura_bias
