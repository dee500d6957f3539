* ARONA input-stage replica
.subckt arona_replica VDD VSS IDAC_REP IB_REP ITEST TEST REXT VREP VEXT

* M1/40 column
XM1r D1R G1R XR VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ one 3 um finger of M1
XM1cr YR GCR D1R VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one finger of M1c
XR1r1 VDD r1r_a VSS sky130_fd_pr__res_high_po w=1.41 l=16.18    $ 12 kohm in three bars, 40 x R1
XR1r2 r1r_a r1r_b VSS sky130_fd_pr__res_high_po w=1.41 l=16.18
XR1r3 r1r_b YR VSS sky130_fd_pr__res_high_po w=1.41 l=16.18

* gate bias, built as in the core
XRcas1 IB_REP rcas_a VSS sky130_fd_pr__res_high_po w=1.41 l=20.08    $ 19 kohm in four bars, cascode 0.2 V above M1r's gate as in the core
XRcas2 rcas_a rcas_b VSS sky130_fd_pr__res_high_po w=1.41 l=20.08
XRcas3 rcas_b rcas_c VSS sky130_fd_pr__res_high_po w=1.41 l=20.08
XRcas4 rcas_c G1BR VSS sky130_fd_pr__res_high_po w=1.41 l=20.08
XMb1 G1BR G1BR XBR VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same density as M1r
XRb1 XBR rb_a VSS sky130_fd_pr__res_high_po w=1.41 l=23.92    $ 46 kohm in eight bars, source near 0.46 V as in the core
XRb2 rb_a rb_b VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb3 rb_b rb_c VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb4 rb_c rb_d VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb5 rb_d rb_e VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb6 rb_e rb_f VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb7 rb_f rb_g VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRb8 rb_g VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.92
XRg11 G1BR rg1_a VSS sky130_fd_pr__res_high_po w=1.41 l=20.88    $ 10 kohm gate filter in two bars
XRg12 rg1_a G1R VSS sky130_fd_pr__res_high_po w=1.41 l=20.88
XRgc1 IB_REP rgc_a VSS sky130_fd_pr__res_high_po w=1.41 l=20.88    $ 10 kohm gate filter in two bars
XRgc2 rgc_a GCR VSS sky130_fd_pr__res_high_po w=1.41 l=20.88
XCG1 VSS G1R VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32    $ 0.7 pF, 20 ns filter
XCGC VSS GCR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32    $ 0.7 pF

* sink of IDAC_REP + ITEST/2
XMs XR GSR SDR VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ core sink/40
XRs SDR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.8    $ 6 kohm, core degeneration x 40
XMsd IDAC_REP IDAC_REP SDDR VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 1:1 diode, as the core's
XRsd SDDR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.8    $ 6 kohm
XRgs1 IDAC_REP rgs_a VSS sky130_fd_pr__res_high_po w=1.41 l=20.58    $ 20 kohm gate filter in four bars
XRgs2 rgs_a rgs_b VSS sky130_fd_pr__res_high_po w=1.41 l=20.58
XRgs3 rgs_b rgs_c VSS sky130_fd_pr__res_high_po w=1.41 l=20.58
XRgs4 rgs_c GSR VSS sky130_fd_pr__res_high_po w=1.41 l=20.58
XCGS VSS GSR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32    $ 0.7 pF, settles in a clock cycle

* test current mirror from ITEST
XMtd ITEST ITEST VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74    $ 10 uA diode, large area for matching
XMt1 T1 ITEST VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74    $ 10 uA into the replica, 0.5% sigma
XMt2 T2 ITEST VDD VDD sky130_fd_pr__pfet_01v8 w=25.12 l=1 nf=4 ad=3.642 as=5.464 pd=26.28 ps=39.42    $ 10.3 uA into REXT: the replica step reads its chord, 3% above the small-signal Rin at 200 MHz; 4.7% wider than XMt1 for 3% more current
XMt3 IDAC_REP ITEST VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16    $ ITEST/2 added to the sink

* test current steering
XMs1 XR TESTB T1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ on while TEST is high
XMd1 VSS TEST T1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ dumps while TEST is low, so T1 stays saturated
XMs2 REXT TESTB T2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matched to XMs1
XMd2 VSS TEST T2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ TEST complement
XMin TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* matched sense resistors to the comparator
XRvr XR VREP VSS sky130_fd_pr__res_high_po w=1.41 l=3.3    $ 1 kohm, keeps comparator kickback off the replica
XRve REXT VEXT VSS sky130_fd_pr__res_high_po w=1.41 l=3.3    $ 1 kohm, matched to XRvr
.ends
