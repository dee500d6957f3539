* ARONA trim comparator
.subckt arona_comparator VDD VSS INP INN AZ LATCH IB_CMP OUT

* tail bias
XMb IB_CMP IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 20 uA diode, long L for mirror accuracy
* Build the 4x tail from four copies of the diode's device. One wide device
* carries 4.7x, because the kit's threshold shift depends on the total width.
XMt1a tail1 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 20 uA, 80 uA in all for the first stage's noise
XMt1b tail1 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 20 uA, 80 uA in all for the first stage's noise
XMt1c tail1 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 20 uA, 80 uA in all for the first stage's noise
XMt1d tail1 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 20 uA, 80 uA in all for the first stage's noise
XMt2 tail2 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 1x, 20 uA
XMt3 tail3 IB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ 1x, 20 uA

* input capacitors
XCip g1p INP sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ 1 pF, 8x the first stage's gate, bottom plate on the input
XCin g1n INN sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ 1 pF, matches XCip

* first stage
XM1p a1n g1p tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9    $ weak inversion at 40 uA, lvt keeps the tail saturated at ss_cold
XM1n a1p g1n tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9    $ matches XM1p
XR1p VDD a1n VSS sky130_fd_pr__res_high_po w=0.35 l=11    $ 12 kohm, 0.47 V drop, gain about 8
XR1n VDD a1p VSS sky130_fd_pr__res_high_po w=0.35 l=11    $ matches XR1p
XCl1p a1p VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ 0.8 pF, dominant pole, 17 MHz bandwidth for less noise
XCl1n a1n VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ matches XCl1p

* first-stage auto-zero switches
XS1p g1p azb1 a1n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size for least injection, PMOS because the node sits near VDD
XS1n g1n azb1 a1p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches XS1p

* interstage capacitors
XC2p g2p a1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF, 10x the second stage's gate
XC2n g2n a1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ matches XC2p

* second stage
XM2p a2n g2p tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16    $ weak inversion at 10 uA
XM2n a2p g2n tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16    $ matches XM2p
XR2p VDD a2n VSS sky130_fd_pr__res_high_po w=0.35 l=44    $ 45 kohm, 0.45 V drop, gain about 7
XR2n VDD a2p VSS sky130_fd_pr__res_high_po w=0.35 l=44    $ matches XR2p

* second-stage auto-zero switches
XS2p g2p azb2 a2n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size for least injection
XS2n g2n azb2 a2p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches XS2p

* third stage
* The third stage divides the latch offset and the second stage's stored
* output offset by the product of all three gains.
XC3p g3p a2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF, 10x the third stage's gate
XC3n g3n a2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ matches XC3p
XM3p a3n g3p tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16    $ weak inversion at 10 uA
XM3n a3p g3n tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16    $ matches XM3p
XR3p VDD a3n VSS sky130_fd_pr__res_high_po w=0.35 l=44    $ 45 kohm, 0.45 V drop, gain about 7
XR3n VDD a3p VSS sky130_fd_pr__res_high_po w=0.35 l=44    $ matches XR3p
XCl3p a3p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 50 fF, absorbs the latch kickback
XCl3n a3n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ matches XCl3p

* third-stage auto-zero switches
XS3p g3p azb3 a3n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size for least injection
XS3n g3n azb3 a3p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches XS3p

* auto-zero drive
XIazn azb1 AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives two switch gates and the delay
XIazp azb1 AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ 2x the NMOS for a balanced threshold

* Release each stage about 6 ns after the one before it, so that the later
* stage stores the earlier one's injection and kT/C step with its offset.
XRd2 azb1 azr2 VSS sky130_fd_pr__res_high_po w=0.35 l=36    $ 37 kohm
XCd2 azr2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF, about 6 ns with XRd2
XId2an azd2 azr2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XId2ap azd2 azr2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS
XId2bn azb2 azd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XId2bp azb2 azd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS
XRd3 azb2 azr3 VSS sky130_fd_pr__res_high_po w=0.35 l=36    $ 37 kohm
XCd3 azr3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF, about 6 ns with XRd3
XId3an azd3 azr3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XId3ap azd3 azr3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS
XId3bn azb3 azd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XId3bp azb3 azd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS

* StrongARM latch
XMl tl LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ clocked tail, decides in under 1 ns
XMip xp a3p tl VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74    $ input pair, 4 um2 each for matching
XMin xn a3n tl VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74    $ matches XMip
XMnp lp ln xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ regenerative pair, longer than minimum for matching
XMnn ln lp xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches XMnp
XMpp lp ln VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ regenerative pair, longer than minimum for matching
XMpn ln lp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches XMpp
XMrp lp LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ output reset
XMrn ln LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ output reset
XMrxp xp LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ clears the previous decision from xp
XMrxn xn LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ clears the previous decision from xn

* latch output buffers
* Buffer lp and ln before the SR latch. Its NAND inputs load them by an
* amount that depends on the held state, which skews the StrongARM towards
* the previous decision.
XUp1n lpb lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, same load on lp in every state
XUp1p lpb lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS
XUn1n lnb ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches XUp1n
XUn1p lnb ln VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XUp1p
XUp2n setb lpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XUp2p setb lpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the NMOS
XUn2n resetb lnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ matches XUp2n
XUn2p resetb lnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XUp2p

* SR latch, set when lp falls
XQp1 q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ NAND2, small load on the latch
XQp2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ NAND2
XQn1 q setb qs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ NAND2, series pair as wide as the PMOS
XQn2 qs qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ NAND2
XBp1 qb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XQp1
XBp2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XQp2
XBn1 qb resetb bs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XQn1
XBn2 bs q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ matches XQn2

* output driver
XOn OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives one buf_2 input and 10 fF
XOp OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ 2x the NMOS
XDn outd q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ dummy load, balances q against qb
XDp outd q VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ dummy load
.ends
