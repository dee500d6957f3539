* ARONA noise-cancelling core
.subckt arona_core VDD VSS RFIN OUT IDAC IB_INV IB_M3 IB_CAS

* common-gate input pair
XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.2    $ gm + gmb near 20 mS at 1.2 mA, 10 uA/um, 3 um fingers as the replica
XM1c Y GC D1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.2    $ same density as M1, so one bias stack sets both
XR1 VDD Y VSS sky130_fd_pr__res_high_po w=5.73 l=4.0    $ 300 ohm, sized for Y headroom at ss_hot and code 31

* M1 and cascode gate bias, 10 uA stack
XRcas IB_CAS G1B VSS sky130_fd_pr__res_high_po w=1.41 l=16    $ 3.9 kohm puts the cascode 0.15 V above M1's gate
XMb1 G1B G1B XB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ M1/30 at 40 uA, same density
XRb XB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=50    $ 11.5 kohm sets RFIN near 0.46 V and keeps G1B fast at start-up
XRg1 G1B G1 VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, with CG1 filters the stack noise and supply ripple
XRgc IB_CAS GC VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, with CGC filters the stack noise and supply ripple
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45    $ 4 pF, gate AC ground well above Cgs
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ 2 pF, cascode gate AC ground, 15 x Cgs of M1c

* M1 current sink, 40 x IDAC
XMs RFIN GS SD VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4    $ low Vdsat for 0.15 V headroom at code 31
XRs1 SD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.0    $ two in parallel, 150 ohm, 0.18 V at 1.2 mA
XRs2 SD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
XMsd IDAC IDAC SDD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ sink/40
XRsd SDD VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.8    $ 6 kohm, 40 x the sink degeneration
XRgs IDAC GS VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, with CGS filters DAC and diode noise
XCGS VSS GS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5    $ 3.4 pF, filter corner near 2 MHz

* inverter coupling and self bias
XCcn RFIN G2N sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M2n input with Miller; bottom plate on G2N
XCcp RFIN G2P sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M2p input with Miller
XRF OUT G2N VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm self bias, noise shunted by Ccn
XRT TOP G2N VSS sky130_fd_pr__res_high_po w=1.41 l=110    $ 25 kohm from the quiet TOP holds G2N about 0.2 V above OUT, so OUT sits below VGS and M2p keeps its headroom
XRFp G2P VSS VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm to VSS: TOP then sits one VSG above VSS, which leaves M2s its headroom

* current-reuse inverter
XM2n OUT G2N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.2 nf=40 ad=34.8 as=37.2 pd=252.0 ps=268.8    $ about 65 mS at 7 mA, L = 0.2 for half the drain conductance of L = 0.15
XM2p OUT G2P TOP TOP sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=40 ad=34.8 as=37.2 pd=252.0 ps=268.8    $ about 24 mS at 4.5 mA, own n-well on TOP

* inverter supply
XM2s TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=100 ad=132 as=132 pd=940 ps=940    $ two halves of 96 x the diode, 4.5 mA at 0.18 V of Vdsat, long L for supply rejection
XM2s2 TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=100 ad=132 as=132 pd=940 ps=940
XM2sd IB_INV IB_INV VDD VDD sky130_fd_pr__pfet_01v8 w=18.75 l=0.5 nf=2 ad=2.72 as=5.44 pd=19.33 ps=38.66    $ M2s/96 for 50 uA, fingers as wide as M2s
XRg2s IB_INV G2S VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 5 kohm into the gate bypass, short so that G2S settles within 1 us
XCG2S VDD G2S VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=4 nf=12 ad=87 as=104 pd=620 ps=744    $ 20 pF, 50 x the gate-drain overlap of M2s, so the gate follows VDD
XCP1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6    $ CP, 17 pF each
XCP2 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP3 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP4 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP5 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP6 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCPm TOP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF MIM above the MOS part

* M3 transconductor from Y
XCc3 Y G3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M3 gate
XM3 OUT G3 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.16 nf=30 ad=23.2 as=24.8 pd=168 ps=179.2    $ 2.8 mA, gm3 R1 about 1.1 gm2 Rs; L = 0.16 trims the drain conductance that carries VDD ripple to OUT
XM3d IB_M3 IB_M3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.067 l=0.16 nf=1 ad=0.31 as=0.31 pd=2.7 ps=2.7    $ M3/150 for 20 uA
XR3b IB_M3 G3 VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, VDD-referenced bias

* output load, no DC
XRL OUT LN VSS sky130_fd_pr__res_high_po w=5.73 l=2.0    $ 183 ohm, about 95 ohm with the drains' ro, sized for P1dB at ss
XCL1 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6    $ CL, lvt so the 0.7 V gate is inverted
XCL2 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCL3 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCL4 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCL5 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCL6 VSS LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCLm LN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF MIM above the MOS part

* estimated wire loads
Cw_rfin RFIN VSS 30f    $ estimated wire load
Cw_out OUT VSS 20f    $ estimated wire load
Cw_y Y VSS 20f    $ estimated wire load
Cw_g2n G2N VSS 10f    $ estimated wire load
Cw_g2p G2P VSS 10f    $ estimated wire load
Cw_g3 G3 VSS 10f    $ estimated wire load
.ends
