* ARONA single-ended to differential stage
.subckt arona_balun VDD VSS IN OUTP OUTN IB_BAL DIFF EN

* input switch and coupling
XMsw IN DIFF X VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=11.55 as=13 pd=74.62 ps=85.2    $ on with DIFF, 12 ohm at tt, leaves 38 fF on IN when off
XCc X G sky130_fd_pr__cap_mim_m3_1 w=60 l=60    $ 7.2 pF, 18 x the input of XM, bottom plate on G
XRb RG G VSS sky130_fd_pr__res_high_po w=0.35 l=25    $ 25 kohm, with XCc a 0.9 MHz corner: G settles within 1 us of DIFF and its noise is 0.5 ohm at 200 MHz
XMpark G DIFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46    $ minimum, holds G at VDD while DIFF is low
XMpark2 G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46    $ minimum, holds G at VDD while EN is low, when the bias that sets G is down

* split-load stage, XM in its own n-well on OUTP
XRs1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6    $ 25 ohm with the other bars, gm x R near 1 so VDD ripple stays common-mode
XRs2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs3 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs4 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs5 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs6 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs7 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs8 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRs9 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XM_0 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9    $ one of 36 units, 10 um fingers in one row: 45 mS at 8.9 mA, L = 0.18 for half the drain conductance of L = 0.15
XM_1 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_2 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_3 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_4 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_5 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_6 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_7 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_8 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_9 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_10 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_11 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_12 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_13 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_14 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_15 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_16 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_17 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_18 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_19 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_20 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_21 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_22 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_23 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_24 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_25 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_26 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_27 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_28 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_29 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_30 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_31 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_32 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_33 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_34 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XM_35 OUTN G OUTP OUTP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=1.65 as=1.731 pd=10.33 ps=10.9
XRd1 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6    $ same bars as the source load, so both outputs carry one current
XRd2 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd3 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd4 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd5 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd6 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd7 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd8 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRd9 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XCt OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8    $ 0.5 pF, matches the source time constant to the drain one plus Cgs/gm

* replica and bias mirror
XRr1 VDD rr_a VSS sky130_fd_pr__res_high_po w=5.73 l=2.6    $ 4 bars in series, 36 x the source load
XRr2 rr_a rr_b VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRr3 rr_b rr_c VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XRr4 rr_c SREP VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
XMr RG RG SREP SREP sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=3.1 as=3.1 pd=20.62 ps=20.62    $ one unit of XM at 1/36 of its current
XMbd IB_BAL IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62    $ IB_BAL diode, 50 uA
XMbc_0 RG IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62    $ five copies, 250 uA into the replica, wide so that RG may fall to 0.2 V
XMbc_1 RG IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62
XMbc_2 RG IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62
XMbc_3 RG IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62
XMbc_4 RG IB_BAL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=6.2 as=6.2 pd=40.62 ps=40.62
.ends
