* ARONA noise-cancelling core
.subckt arona_core VDD VSS RFIN OUT IDAC IB_INV IB_M3 IB_CAS

* common-gate input pair
XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=40 ad=19.8 as=20.67 pd=133.2 ps=139.78    $ gm + gmb near 20 mS at 1.2 mA, 10 uA/um, 3 um fingers as the replica
XM1c Y GC D1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=13.2 as=13.78 pd=93.2 ps=97.78    $ 2 um fingers: two thirds of M1's drain capacitance on Y, the Y pole sets NF at 1.6 GHz
XR1 VDD Y VSS sky130_fd_pr__res_high_po w=5.73 l=4.0    $ 300 ohm, sized for Y headroom at ss_hot and code 31

* M1 and cascode gate bias, 40 uA stack
XRcas IB_CAS G1B VSS sky130_fd_pr__res_high_po w=1.41 l=21    $ 5.1 kohm puts the cascode 0.2 V above M1's gate, for the narrower M1c's larger VGS
XMb1 G1B G1B XB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.24 as=1.24 pd=8.62 ps=8.62    $ M1/30 at 40 uA, same density
XRb1 XB rb_a VSS sky130_fd_pr__res_high_po w=1.41 l=25    $ 11.5 kohm in two bars, sets RFIN near 0.46 V and keeps G1B fast at start-up
XRb2 rb_a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25
XRg11 G1 rg1_a VSS sky130_fd_pr__res_high_po w=1.41 l=17.2    $ 20 kohm in five bars, with CG1 filters the stack noise and supply ripple
XRg12 rg1_a rg1_b VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRg13 rg1_b rg1_c VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRg14 rg1_c rg1_d VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRg15 rg1_d G1B VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRgc1 IB_CAS rgc_a VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 20 kohm in four bars, with CGC filters the stack noise and supply ripple
XRgc2 rgc_a rgc_b VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgc3 rgc_b rgc_c VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgc4 rgc_c GC VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45    $ 4 pF, gate AC ground well above Cgs
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ 2 pF, cascode gate AC ground, 15 x Cgs of M1c

* M1 current sink, 40 x IDAC
XMs RFIN GS SD VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=40 ad=19.8 as=21.66 pd=133.2 ps=146.44    $ low Vdsat for 0.15 V headroom at code 31, 3 um fingers as Msd, in two halves round it
XRs1 SD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.0    $ two in parallel, 150 ohm, 0.18 V at 1.2 mA
XRs2 SD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
XMsd IDAC IDAC SDD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.93 as=0.93 pd=6.62 ps=6.62    $ sink/40
XRsd SDD VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.8    $ 6 kohm, 40 x the sink degeneration
XRgs1 IDAC rgs_a VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 20 kohm in four bars, with CGS filters DAC and diode noise
XRgs2 rgs_a rgs_b VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgs3 rgs_b rgs_c VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgs4 rgs_c GS VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XCGS VSS GS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=2 ad=16.5 as=31 pd=100.66 ps=201.24    $ 3.4 pF, filter corner near 2 MHz, 50 um fingers

* inverter coupling and self bias
XCcn RFIN G2N sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M2n input with Miller; bottom plate on G2N
XCcp RFIN G2P sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M2p input with Miller
XRF1 G2N rf_a VSS sky130_fd_pr__res_high_po w=1.41 l=17.2    $ 20 kohm self bias in five bars, noise shunted by Ccn
XRF2 rf_a rf_b VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRF3 rf_b rf_c VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRF4 rf_c rf_d VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRF5 rf_d OUT VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRT1 TOP rt_a VSS sky130_fd_pr__res_high_po w=1.41 l=27.5    $ 25 kohm in four bars from the quiet TOP holds G2N about 0.2 V above OUT, so OUT sits below VGS and M2p keeps its headroom
XRT2 rt_a rt_b VSS sky130_fd_pr__res_high_po w=1.41 l=27.5
XRT3 rt_b rt_c VSS sky130_fd_pr__res_high_po w=1.41 l=27.5
XRT4 rt_c G2N VSS sky130_fd_pr__res_high_po w=1.41 l=27.5
XRFp1 G2P rfp_a VSS sky130_fd_pr__res_high_po w=1.41 l=17.2    $ 20 kohm in five bars to VSS: TOP then sits one VSG above VSS, which leaves M2s its headroom
XRFp2 rfp_a rfp_b VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRFp3 rfp_b rfp_c VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRFp4 rfp_c rfp_d VSS sky130_fd_pr__res_high_po w=1.41 l=17.2
XRFp5 rfp_d VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.2

* supply ripple cancellation
* VDD ripple steered into G2N makes M2n sink the ripple current that the drains of M3 and
* M2s push into OUT, so the gain from VDD to OUT falls by about 2.5 dB at every corner.
XCk G2N VDD sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8    $ 0.1 pF, gm3 and M2s drain conductance over gm2n times the G2N node capacitance

* current-reuse inverter
XM2n OUT G2N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.2 nf=40 ad=39.6 as=41.34 pd=253.2 ps=265.78    $ about 65 mS at 7 mA, L = 0.2 for half the drain conductance of L = 0.15
XM2p OUT G2P TOP TOP sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=40 ad=39.6 as=41.34 pd=253.2 ps=265.78    $ about 24 mS at 4.5 mA, own n-well on TOP

* inverter supply
XM2s TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=24 ad=148.5 as=159.38 pd=907.92 ps=983.5    $ two halves of 96 x the diode, 4.5 mA at 0.18 V of Vdsat, long L for supply rejection; 37.5 um fingers keep the gate under 10 ohm
XM2s2 TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=24 ad=148.5 as=159.38 pd=907.92 ps=983.5
XM2sd IB_INV IB_INV VDD VDD sky130_fd_pr__pfet_01v8 w=18.75 l=0.5 nf=1 ad=5.81 as=5.81 pd=38.12 ps=38.12    $ M2s/96 for 50 uA, between the two halves
XRg2s IB_INV G2S VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 5 kohm into the gate bypass, short so that G2S settles within 1 us
XCG2S VDD G2S VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=4 nf=12 ad=99 as=113.5 pd=603.96 ps=704.54    $ 20 pF, 50 x the gate-drain overlap of M2s, so the gate follows VDD
XCP1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83    $ CP, 17 pF each, 50 um fingers
XCP2 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCP3 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCP4 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCP5 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCP6 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCPm TOP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF MIM above the MOS part

* M3 transconductor from Y
XCc3 Y G3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M3 gate
XM3 OUT G3 VDD VDD sky130_fd_pr__pfet_01v8 w=105 l=0.16 nf=30 ad=17.33 as=18.34 pd=114.9 ps=122.48    $ 3.9 mA at 37 uA/um: less gate capacitance on Y and less drain conductance than a wider M3; L = 0.16 for the same reason
XM3d IB_M3 IB_M3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=0.16 nf=1 ad=0.1674 as=0.1674 pd=1.7 ps=1.7    $ M3/195 for 20 uA
XR3b1 IB_M3 r3b_a VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 20 kohm in four bars, VDD-referenced bias
XR3b2 r3b_a r3b_b VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XR3b3 r3b_b r3b_c VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XR3b4 r3b_c G3 VSS sky130_fd_pr__res_high_po w=1.41 l=21.5

* output load, no DC
XRL OUT LN VSS sky130_fd_pr__res_high_po w=5.73 l=2.0    $ 183 ohm, about 95 ohm with the drains' ro, sized for P1dB at ss
XCL1 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83    $ CL, lvt so the 0.7 V gate is inverted, 50 um fingers
XCL2 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCL3 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCL4 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCL5 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCL6 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=10 ad=82.5 as=87.33 pd=503.3 ps=536.83
XCLm LN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF MIM above the MOS part
.ends
