* ARONA output buffer
.subckt arona_buffer VDD VSS IN RFOUT IB_BUF

* input coupling
XCcb IN FG sky130_fd_pr__cap_mim_m3_1 w=40 l=40    $ 3.2 pF, about 15 x the follower input

* follower, body on source in deep n-well
XMf VDD FG RFOUT RFOUT sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8    $ about 70 mS at 7 mA, 25 uA/um
XMk RFOUT GK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=280 l=0.3 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8    $ 7 mA sink, Vdsat near 0.15 V

* sink bias from IB_BUF
XMkd IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ sink/140 at 50 uA
XRgk IB_BUF GK VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, with CGK filters diode noise
XCGK VSS GK VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5    $ 3.4 pF, filter corner near 2 MHz

* follower gate bias, RFOUT held near 0.3 V
XMkc PD GK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ copy of the 50 uA
XMpd PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ diode for the copy
XMpm FB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ pushes 50 uA into the stack
XMfd FB FB RB RB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ follower/140, same density
XRb RB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.8    $ 6 kohm, 0.3 V under the follower copy
XRfg FB FG VSS sky130_fd_pr__res_high_po w=1.41 l=86    $ 20 kohm, pole well below 100 MHz with Ccb

* estimated wire loads
Cw_fg FG VSS 10f    $ estimated wire load
Cw_rfout RFOUT VSS 40f    $ estimated wire load, pad side
.ends
