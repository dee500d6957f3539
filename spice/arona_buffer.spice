* ARONA output buffer
.subckt arona_buffer VDD VSS IN RFOUT IB_BUF

* input coupling
XCcb IN FG sky130_fd_pr__cap_mim_m3_1 w=40 l=40    $ 3.2 pF, about 15 x the follower input

* follower, body on source in deep n-well
XMf VDD FG RFOUT RFOUT sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=20 ad=46.2 as=50.26 pd=286.6 ps=315.18    $ about 70 mS at 7 mA, 25 uA/um, 14 um fingers
XMk RFOUT GK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=280 l=0.3 nf=20 ad=46.2 as=50.26 pd=286.6 ps=315.18    $ 7 mA sink, Vdsat near 0.15 V

* sink bias from IB_BUF
XMkd IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62    $ sink/140 at 50 uA
XRgk1 IB_BUF rgk_a VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 20 kohm in four bars, with CGK filters diode noise
XRgk2 rgk_a rgk_b VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgk3 rgk_b rgk_c VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRgk4 rgk_c GK VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XCGK VSS GK VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=4 ad=16.5 as=23.75 pd=101.32 ps=151.9    $ 3.4 pF, filter corner near 2 MHz, 25 um fingers

* follower gate bias, RFOUT held near 0.45 V
XMkc PD GK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62    $ copy of the 50 uA
XMpd PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.24 as=0.66 pd=8.62 ps=4.33    $ diode for the copy, source strip shared with Mpm
XMpm FB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.24 as=0.66 pd=8.62 ps=4.33    $ pushes 50 uA into the stack
XMfd FB FB RB RB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62    $ follower/140, same density, own p-well
XRb RB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=38.7    $ 9 kohm, RFOUT near 0.45 V so the sink keeps its headroom on the negative swing
XRfg1 FB rfg_a VSS sky130_fd_pr__res_high_po w=1.41 l=21.5    $ 20 kohm in four bars, pole well below 100 MHz with Ccb
XRfg2 rfg_a rfg_b VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRfg3 rfg_b rfg_c VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
XRfg4 rfg_c FG VSS sky130_fd_pr__res_high_po w=1.41 l=21.5
.ends
