* ----------------------------------------------------------------------------
* pura_det.spice  Range detector, amplifier and two comparators
* ----------------------------------------------------------------------------

.subckt pura_det VDD VSS VREF SENSE IDET EN AUTO SEL RST ATT REL

* The amplifier inverts, so det rises on the negative half-waves at SENSE.
* ATT and REL are high while det - VREF exceeds the drop to their taps.

* ------------------------------------------------ logic inverters
* The detector runs only in the automatic range, so enb is EN NAND AUTO.
* A floating AUTO meets the series NMOS with EN low and draws nothing.
XMENP   enb               EN              VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NAND, 0.5 um holds leakage low
XMAUP   enb               AUTO            VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NAND
XMENN   enb               EN              en_auto           VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NAND
XMAUN   en_auto           AUTO            VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NAND
XMONP   enable            enb             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ enable inverter
XMONN   enable            enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ enable inverter
XMSELP  selb              SEL             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ SEL inverter
XMSELN  selb              SEL             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ SEL inverter
XMRSTP  rstb              RST             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ RST inverter, drives the dummy
XMRSTN  rstb              RST             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ RST inverter

* ------------------------------------------------ IDET diode and its copies
* Four 1/20 units carry IDET at 0.22 V of overdrive, so that the threshold
* sink, two more units, copies half of it to about 0.5% at one sigma.
XMB1    IDET              IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ diode unit, 0.25 uA at tt, long for matching
XMB2    IDET              IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as XMB1
XMB3    IDET              IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as XMB1
XMB4    IDET              IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as XMB1
XMT1    attack_ref        IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ threshold sink unit, 0.25 uA
XMT2    attack_ref        IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as XMT1, 0.5 uA through the string
XMA7    det               IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ output stage sink, 0.12 uA, 0.42 um fails the ss model
XMWa    pbias             IDET            pbias_1           VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ four in series give 30 nA to the PMOS diode
XMWb    pbias_1           IDET            pbias_2           VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ as above
XMWc    pbias_2           IDET            pbias_3           VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ as above
XMWd    pbias_3           IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ as above

* ------------------------------------------------ weak bias
XMPB    pbias             pbias           VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=40    l=4     nf=40   ad=5.8     as=6.09    pd=51.6   ps=54.18  $ PMOS diode of 1 um fingers for exact copies
XMPN    nbias             pbias           VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=40    l=4     nf=40   ad=5.8     as=6.09    pd=51.6   ps=54.18  $ copy of XMPB into the tail diode
XMNB    nbias             nbias           VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     nf=1    ad=1.16    as=1.16    pd=8.58   ps=8.58   $ tail diode, 32 nA in weak inversion

* ------------------------------------------------ power-down pulls
* EN low holds every bias gate at its rail, since IDET alone would leave
* them to float.
XMPD1   IDET              enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ bank off
XMPD2   pbias             enable          VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ PMOS copies off
XMPD3   nbias             enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ tails off

* ------------------------------------------------ amplifier
XMAT    tail_amp          nbias           VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=8     l=2     nf=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ tail, twice XMNB, 68 nA, wide for 0.1 V of headroom at ss
XMA1    mirror_amp        summing         tail_amp          VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, 200 um2 for 0.4 mV of offset
XMA2    stage_amp         VREF            tail_amp          VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, matches XMA1
XMA3a   mirror_amp        mirror_amp      mirror_amp_1      VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load diode, long so its gm stays well under the pair's
XMA3b   mirror_amp_1      mirror_amp      VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMA4a   stage_amp         mirror_amp      stage_amp_1       VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load, matches XMA3
XMA4b   stage_amp_1       mirror_amp      VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMA6    det               stage_amp       VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=5     l=5     nf=1    ad=1.45    as=1.45    pd=10.58  ps=10.58  $ output stage, 0.62 uA, sized so stage_amp sits near the diode's level
XCC   stage_amp  det         sky130_fd_pr__cap_mim_m3_1  w=11  l=11  $ Miller capacitor, 0.25 pF, gain flat to 5 kHz within 0.6% at every corner

* ------------------------------------------------ input and feedback capacitors
* Eleven equal 20 um units. The top plate faces the summing node, and the
* driven bottom plates carry the substrate parasitics.
XCF   summing    det         sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ feedback unit, 0.81 pF
XC1   summing    SENSE       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ input unit of the 60 kOhm range, gain 1
XC2   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ switched unit, ten in the 6 kOhm range
XC3   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC4   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC5   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC6   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC7   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC8   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC9   summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2
XC10  summing    plate       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ as XC2

* ------------------------------------------------ range switches
* Both switches sit in an isolated p-well at VREF, so they conduct at
* VREF with 0.5 V of gate drive at ss, 1.1 V.
XMSS    plate             selb            SENSE             VREF  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ plates to SENSE in the 6 kOhm range
XMSR    plate             SEL             VREF              VREF  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ plates to VREF in the 60 kOhm range

* ------------------------------------------------ reset switch
XMR     det               RST             summing           VREF  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1    ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ minimum length keeps its channel charge small
XMRD    summing           rstb            summing           VREF  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ half the width, takes back the channel charge at release

* ------------------------------------------------ DC path
* A balanced pseudo-resistor. XME conducts from det to summing with its gate
* set against VREF and saturates when det rises. XMF sits in its own p-well
* tied to det, with its gate set against det by XMRF, so it saturates when
* det falls and grows when det rises. Their sum is odd in det - summing, so
* a tone of 47 mV peak moves det's mean by under 0.5 mV, where a single
* fixed-gate device moved it by 18 mV. Each replica is forty fingers of its
* pseudo-resistor and carries forty times its saturation current.
XME     det               gate_fixed      summing           VREF  sky130_fd_pr__nfet_01v8      w=0.5   l=10    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ fixed half, 5 um2, its charge adds about 0.3% to Cf
XMF     summing           gate_track      det               det   sky130_fd_pr__nfet_01v8      w=0.5   l=10    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ tracking half, matches XME
XMRE    gate_fixed        gate_fixed      VREF              VREF  sky130_fd_pr__nfet_01v8      w=20    l=10    nf=40   ad=2.9     as=3.045   pd=31.6   ps=33.18  $ replica of XME at VREF
XMRF    gate_track        gate_track      det               det   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=40   ad=2.9     as=3.045   pd=31.6   ps=33.18  $ replica of XMF at det
XCB   det        gate_track  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ holds gate_track to det above the replica's pole
* Replica current, about 6 pA at tt, from pbias in two steps of equal length
XMS0    ref_low           pbias           VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=4     nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ one finger of XMPB, 0.8 nA
XMN0    ref_low           ref_low         VSS               VSS   sky130_fd_pr__nfet_01v8      w=75    l=4     nf=150  ad=10.88   as=11.02   pd=118.5  ps=120.1  $ diode of 0.5 um fingers
XMN1    ref_mid           ref_low         VSS               VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=4     nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ one finger of XMN0, 1/150
XMPRa   ref_mid           ref_mid         pmos_ref_1        VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ PMOS diode, long so it stays saturated at ff
XMPRb   pmos_ref_1        ref_mid         pmos_ref_2        VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMPRc   pmos_ref_2        ref_mid         pmos_ref_3        VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMPRd   pmos_ref_3        ref_mid         pmos_ref_4        VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMPRe   pmos_ref_4        ref_mid         pmos_ref_5        VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMPRf   pmos_ref_5        ref_mid         VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSET   gate_fixed        ref_mid         source_fixed      VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ narrow drain end, less junction leakage at ff
XMSEa   source_fixed      ref_mid         pmos_fixed_1      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ copy into XMRE
XMSEb   pmos_fixed_1      ref_mid         pmos_fixed_2      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSEc   pmos_fixed_2      ref_mid         pmos_fixed_3      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSEd   pmos_fixed_3      ref_mid         pmos_fixed_4      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSEe   pmos_fixed_4      ref_mid         pmos_fixed_5      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSEf   pmos_fixed_5      ref_mid         VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSFT   gate_track        ref_mid         source_track      VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XMSET
XMSFa   source_track      ref_mid         pmos_track_1      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ copy into XMRF, matches XMSE
XMSFb   pmos_track_1      ref_mid         pmos_track_2      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSFc   pmos_track_2      ref_mid         pmos_track_3      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSFd   pmos_track_3      ref_mid         pmos_track_4      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSFe   pmos_track_4      ref_mid         pmos_track_5      VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above
XMSFf   pmos_track_5      ref_mid         VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as above

* ------------------------------------------------ thresholds
* The threshold sink draws 0.5 uA from det through eight units of the
* reference's resistor width, two to release_ref and eight to attack_ref.
XRT1   det          string1      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ unit, 1.41 um as in the reference
XRT2   string1      release_ref  VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT3   release_ref  string3      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT4   string3      string4      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT5   string4      string5      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT6   string5      string6      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT7   string6      string7      VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRT8   string7      attack_ref   VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ identical unit
XRTD1  VSS          VSS          VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ dummy, left end of the row
XRTD2  VSS          VSS          VSS  sky130_fd_pr__res_high_po  w=1.41  l=50.2  $ dummy, right end of the row

* ------------------------------------------------ attack comparator
* VREF on the diode side keeps the off side from loading its input when
* the comparator rests. The output rises when the reference tap falls
* below VREF, that is when det - VREF exceeds the tap's drop.
XMCAT   tail_attack       nbias           VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=16    l=2     nf=1    ad=4.64    as=4.64    pd=32.58  ps=32.58  $ tail, four times XMNB, 0.14 uA for speed at 5 kHz
XMCA1   mirror_attack     VREF            tail_attack       VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, 200 um2 for 0.4 mV of offset
XMCA2   stage_attack      attack_ref      tail_attack       VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, matches the other half
XMCA3a  mirror_attack     mirror_attack   mirror_attack_1   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load diode, 2/80 so its offset counts a third
XMCA3b  mirror_attack_1   mirror_attack   mirror_attack_2   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCA3c  mirror_attack_2   mirror_attack   mirror_attack_3   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCA3d  mirror_attack_3   mirror_attack   VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCA4a  stage_attack      mirror_attack   stage_attack_1    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load, matches the diode
XMCA4b  stage_attack_1    mirror_attack   stage_attack_2    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCA4c  stage_attack_2    mirror_attack   stage_attack_3    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCA4d  stage_attack_3    mirror_attack   VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCAS   supply_attack     enb             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ opens the gain stage in power-down
XMCA6   out_attack        stage_attack    supply_attack     VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=10    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ gain stage, small gate for speed
XMCA7a  out_attack        IDET            out_attack_1      VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ gain stage sink, 60 nA
XMCA7b  out_attack_1      IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ as above
XMCA5   out_attack        enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ holds the output low in power-down
XMCAP   drive_attack      out_attack      VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ inverter
XMCAN   drive_attack      out_attack      VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ inverter
XMCA8   nor_attack        drive_attack    VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR with enb, full CMOS levels
XMCA9   ATT               enb             nor_attack        VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR
XMCA10  ATT               drive_attack    VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR
XMCA11  ATT               enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR, low in power-down

* ------------------------------------------------ release comparator
XMCRT   tail_release      nbias           VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=16    l=2     nf=1    ad=4.64    as=4.64    pd=32.58  ps=32.58  $ tail, four times XMNB, 0.14 uA for speed at 5 kHz
XMCR1   mirror_release    VREF            tail_release      VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, 200 um2 for 0.4 mV of offset
XMCR2   stage_release     release_ref     tail_release      VSS   sky130_fd_pr__nfet_01v8      w=20    l=10    nf=1    ad=5.8     as=5.8     pd=40.58  ps=40.58  $ pair, matches the other half
XMCR3a  mirror_release    mirror_release  mirror_release_1  VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load diode, 2/80 so its offset counts a third
XMCR3b  mirror_release_1  mirror_release  mirror_release_2  VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCR3c  mirror_release_2  mirror_release  mirror_release_3  VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCR3d  mirror_release_3  mirror_release  VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCR4a  stage_release     mirror_release  stage_release_1   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ load, matches the diode
XMCR4b  stage_release_1   mirror_release  stage_release_2   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCR4c  stage_release_2   mirror_release  stage_release_3   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCR4d  stage_release_3   mirror_release  VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=20    nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as above
XMCRS   supply_release    enb             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ opens the gain stage in power-down
XMCR6   out_release       stage_release   supply_release    VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=10    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ gain stage, small gate for speed
XMCR7a  out_release       IDET            out_release_1     VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ gain stage sink, 60 nA
XMCR7b  out_release_1     IDET            VSS               VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=20    nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ as above
XMCR5   out_release       enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ holds the output low in power-down
XMCRP   drive_release     out_release     VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ inverter
XMCRN   drive_release     out_release     VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ inverter
XMCR8   nor_release       drive_release   VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR with enb, full CMOS levels
XMCR9   REL               enb             nor_release       VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR
XMCR10  REL               drive_release   VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR
XMCR11  REL               enb             VSS               VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   nf=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ NOR, low in power-down

* ------------------------------------------------ dummies
* Row-end fingers of 0.7 um, held off by their gate on the rail and
* shorted to the stripe beside them.
XMDA    mirror_amp        VSS             mirror_amp        VSS   sky130_fd_pr__nfet_01v8      w=10    l=0.7   nf=2    ad=2.9     as=2.9     pd=21.16  ps=21.16  $ ends of the amplifier pair's diffusion
XMDCA   mirror_attack     VSS             mirror_attack     VSS   sky130_fd_pr__nfet_01v8      w=10    l=0.7   nf=2    ad=2.9     as=2.9     pd=21.16  ps=21.16  $ ends of the attack pair's diffusion
XMDCR   mirror_release    VSS             mirror_release    VSS   sky130_fd_pr__nfet_01v8      w=10    l=0.7   nf=2    ad=2.9     as=2.9     pd=21.16  ps=21.16  $ ends of the release pair's diffusion
XMDB    IDET              VSS             IDET              VSS   sky130_fd_pr__nfet_01v8      w=4     l=0.7   nf=4    ad=1.16    as=1.16    pd=10.32  ps=10.32  $ ends of the IDET units' diffusions
XMDT    attack_ref        VSS             attack_ref        VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.7   nf=2    ad=0.58    as=0.58    pd=5.16   ps=5.16   $ ends of the threshold sink's diffusion
XMDN0   VSS               VSS             VSS               VSS   sky130_fd_pr__nfet_01v8      w=5.5   l=0.7   nf=11   ad=1.595   as=1.595   pd=17.38  ps=17.38  $ west ends of the XMN0 diffusions and of XMN1's
XMDN0D  ref_low           VSS             ref_low           VSS   sky130_fd_pr__nfet_01v8      w=5     l=0.7   nf=10   ad=1.45    as=1.45    pd=15.8   ps=15.8   $ east ends of the XMN0 diffusions
XMDN1   ref_mid           VSS             ref_mid           VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.7   nf=1    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ east end of XMN1's diffusion
XMDPB   VDD               VDD             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=9     l=0.7   nf=9    ad=2.61    as=2.61    pd=23.22  ps=23.22  $ ends of the XMPB and XMPN diffusions, west end of XMS0's
XMDS0   ref_low           VDD             ref_low           VDD   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.7   nf=1    ad=0.29    as=0.29    pd=2.58   ps=2.58   $ east end of XMS0's diffusion
XMDL    VDD               VDD             VDD               VDD   sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.7   nf=6    ad=3.48    as=3.48    pd=27.48  ps=27.48  $ VDD ends of the load chains
XMDLA3  mirror_amp        VDD             mirror_amp        VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMA3 chain
XMDLA4  stage_amp         VDD             stage_amp         VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMA4 chain
XMDLC3  mirror_attack     VDD             mirror_attack     VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMCA3 chain
XMDLC4  stage_attack      VDD             stage_attack      VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMCA4 chain
XMDLR3  mirror_release    VDD             mirror_release    VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMCR3 chain
XMDLR4  stage_release     VDD             stage_release     VDD   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.7   nf=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ end of the XMCR4 chain

.ends pura_det
