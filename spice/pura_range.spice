* ----------------------------------------------------------------------------
* pura_range.spice  Tapped feedback string with force-sense range gates
* ----------------------------------------------------------------------------

.subckt pura_range VDD VSS TIN FORCE SENSE SEL_LO SEL_HI

* ------------------------------------------------ unit string
* Each unit is two half strips in series, drawn mirrored about the row's
* centre, so R1 and the whole string share one centroid. The halves of
* unit k meet at Mk.
XR1A   TIN  M1   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ 3.246 kOhm at tt, 2.85 um is a characterised width
XR1B   M1   T1   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR2A   T1   M2   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR2B   M2   T2   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR3A   T2   M3   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR3B   M3   T3   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR4A   T3   M4   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR4B   M4   T4   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR5A   T4   M5   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR5B   M5   T5   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR6A   T5   M6   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR6B   M6   T6   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR7A   T6   M7   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR7B   M7   T7   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR8A   T7   M8   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR8B   M8   T8   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR9A   T8   M9   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR9B   M9   T9   VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR10A  T9   M10  VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XR10B  M10  T10  VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ identical half strip
XRD1   VSS  VSS  VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ dummy, left end of the row
XRD2   VSS  VSS  VSS  sky130_fd_pr__res_high_po  w=2.85  l=27.2    $ dummy, right end of the row

* ------------------------------------------------ shunt capacitors
* Each capacitor is a stack of 28.72 um units (1.67 pF a layer), inside the
* 40 um limit of capm.6. TIN is the met4 plate between the tap's met3 and
* met5 plates, so the m3_1 half has TIN on its top plate and the m3_2 half
* on its bottom plate. The met3 bottom plate's substrate parasitic loads the
* driven tap and not the pad at the virtual ground.
XC_LO1  TIN  T1   sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  m=9     $ 15 pF, C_LO is 30 pF with XC_LO2, pole near 0.8 MHz
XC_LO2  T1   TIN  sky130_fd_pr__cap_mim_m3_2  w=28.72  l=28.72  m=9     $ 15 pF stacked over XC_LO1
XC_HI1  TIN  T10  sky130_fd_pr__cap_mim_m3_1  w=28.72  l=28.72  m=6     $ 10 pF, C_HI is 20 pF with XC_HI2, pole near 120 kHz
XC_HI2  T10  TIN  sky130_fd_pr__cap_mim_m3_2  w=28.72  l=28.72  m=6     $ 10 pF stacked over XC_HI1

* ------------------------------------------------ select inverters
* SEL_LO closes the 6 kOhm gates and SEL_HI the 60 kOhm gates. Each select
* drives its NMOS directly and its PMOS through an inverter, so with both
* selects low (power-down) every gate is open.
Xsel_lo_p  lo_p  SEL_LO  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long L holds leakage to nA at ff, 70 C
Xsel_lo_n  lo_p  SEL_LO  VSS  VSS  sky130_fd_pr__nfet_01v8      w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ standard Vt, pull-down near the pull-up
Xsel_hi_p  hi_p  SEL_HI  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as the 6 kOhm inverter
Xsel_hi_n  hi_p  SEL_HI  VSS  VSS  sky130_fd_pr__nfet_01v8      w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as the 6 kOhm inverter

* ------------------------------------------------ force gates
* Every gate's body is its tap. The PMOS sits in its own n-well and the NMOS
* in an isolated p-well over deep n-well (held at VDD), because with rail
* bodies the lvt devices barely conduct at VREF at ss, 1.1 V and 0 C.
* The off gates' body junctions clamp FORCE and SENSE to within a diode of
* the unused tap, which matters only while the loop is overloaded.
Xforce_lo_n  FORCE  SEL_LO  T1   T1   sky130_fd_pr__nfet_01v8_lvt  w=64   l=0.5   nf=4   ad=9.28   as=13.92  pd=65.16   ps=97.74    $ 0.5 um, at 0.15 um the lvt NMOS conducts six times less at ss
Xforce_lo_p  FORCE  lo_p    T1   T1   sky130_fd_pr__pfet_01v8_lvt  w=96   l=0.35  nf=6   ad=13.92  as=18.56  pd=97.74   ps=130.32   $ with the NMOS, 680 Ohm worst at ss against 1 kOhm
Xforce_hi_n  FORCE  SEL_HI  T10  T10  sky130_fd_pr__nfet_01v8_lvt  w=64   l=0.5   nf=4   ad=9.28   as=13.92  pd=65.16   ps=97.74    $ same as the 6 kOhm force gate
Xforce_hi_p  FORCE  hi_p    T10  T10  sky130_fd_pr__pfet_01v8_lvt  w=96   l=0.35  nf=6   ad=13.92  as=18.56  pd=97.74   ps=130.32   $ same as the 6 kOhm force gate

* ------------------------------------------------ sense gates
* Both sense gates are drawn alike, so the ranges' output dividers differ
* only by their mismatch.
Xsense_lo_n  SENSE  SEL_LO  T1   T1   sky130_fd_pr__nfet_01v8_lvt  w=192  l=0.5   nf=12  ad=27.84  as=32.48  pd=195.48  ps=228.06   $ 0.5 um as in the force gate
Xsense_lo_p  SENSE  lo_p    T1   T1   sky130_fd_pr__pfet_01v8_lvt  w=256  l=0.35  nf=16  ad=37.12  as=41.76  pd=260.64  ps=293.22   $ with the NMOS, 240 Ohm worst at ss against 300 Ohm
Xsense_hi_n  SENSE  SEL_HI  T10  T10  sky130_fd_pr__nfet_01v8_lvt  w=192  l=0.5   nf=12  ad=27.84  as=32.48  pd=195.48  ps=228.06   $ matches the 6 kOhm sense gate
Xsense_hi_p  SENSE  hi_p    T10  T10  sky130_fd_pr__pfet_01v8_lvt  w=256  l=0.35  nf=16  ad=37.12  as=41.76  pd=260.64  ps=293.22   $ matches the 6 kOhm sense gate

.ends pura_range
