* ARONA noise-cancelling core
.subckt arona_core VDD VSS RFIN OUT IDAC IB_INV IB_M3 IB_CAS

* common-gate input pair
XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.2    $ gm + gmb near 20 mS at 1.2 mA, 10 uA/um, 3 um fingers as the replica
XM1c Y GC D1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.2    $ same density as M1, so one bias stack sets both
XR1 VDD Y VSS sky130_fd_pr__res_high_po w=5.73 l=4.0    $ 300 ohm, sized for Y headroom at ss_hot and code 31

* M1 and cascode gate bias, 10 uA stack
XRcas IB_CAS G1B VSS sky130_fd_pr__res_high_po w=1.41 l=64    $ 15 kohm puts the cascode 0.15 V above M1's gate
XMb1 G1B G1B XB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M1/120 at 10 uA, same density
XRb XB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=200    $ 46 kohm sets RFIN near 0.46 V
XRg1 G1B G1 VSS sky130_fd_pr__res_high_po w=1.41 l=43    $ 10 kohm, with CG1 filters the stack noise
XRgc IB_CAS GC VSS sky130_fd_pr__res_high_po w=1.41 l=43    $ 10 kohm, with CGC filters the stack noise
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45    $ 4 pF, gate AC ground well above Cgs
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45    $ 4 pF, cascode gate AC ground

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
XRFp G2P SDD VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm to the quiet 0.2 V of the sink diode, so M2p keeps out of triode

* current-reuse inverter
XM2n OUT G2N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.3    $ about 45 mS at 5 mA
XM2p OUT G2P TOP TOP sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.3    $ about 15 mS at 3.7 mA, own n-well on TOP

* inverter supply
XM2s TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=675 l=0.5 nf=75 ad=99.18 as=99.18 pd=706 ps=706    $ two halves of 75 x the diode, 3.7 mA at low VSG, long L for supply rejection
XM2s2 TOP G2S VDD VDD sky130_fd_pr__pfet_01v8 w=675 l=0.5 nf=75 ad=99.18 as=99.18 pd=706 ps=706
XM2sd IB_INV IB_INV VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16    $ M2s/75 for 50 uA, 9 um fingers as M2s
XRg2s IB_INV G2S VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm into the gate bypass
XCG2S VDD G2S VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=4 nf=60 ad=87 as=88.45 pd=625.8 ps=636.4    $ 20 pF, 5 x M2s gate, so the gate follows VDD
XCP1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6    $ CP, 17 pF each
XCP2 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP3 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP4 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP5 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCP6 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=4 nf=50 ad=72.5 as=75.4 pd=525.8 ps=551.6
XCPm TOP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF MIM above the MOS part

* M3 transconductor from Y
XCc3 Y G3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, about 10 x M3 gate
XM3 OUT G3 VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3    $ gm3 R1 near 2 gm2 Rs, 2.8 mA: more gain, M1 noise mostly cancelled
XM3d IB_M3 IB_M3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ M3/150 for 20 uA
XR3b IB_M3 G3 VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, VDD-referenced bias

* output load, no DC
XRL OUT LN VSS sky130_fd_pr__res_high_po w=5.73 l=2.25    $ 200 ohm, about 90 ohm with the drains' ro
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
