* ARONA bias
.subckt arona_bias VDD VSS IREF EN IB_INV IB_M3 IB_CAS IB_BUF IB_DAC IB_REP IB_CMP ITEST

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ logic inverter, EN complement
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic inverter

* IREF reference, cascoded
XRn IREF bn VSS sky130_fd_pr__res_high_po w=0.69 l=20.12   $ 10 kohm, sets 0.1 V across the bottom devices
XMnrc bn IREF nref VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ cascode, 5 units of 2 uA
XMnr nref bn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 10 uA reference, 5 units of 2 uA

* cascode gate switch
XMtgn an EN IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate
XMtgp an enb IREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate
XManoff an enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the cascodes off

* IB_DAC sink, 16 uA
XMdac ndac bn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 8 units
XMdacc IB_DAC an ndac VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ cascode

* ITEST sink, 10 uA
XMtest ntest bn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 5 units
XMtestc ITEST an ntest VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ cascode

* PMOS reference, 10 uA
XMfeed nfeed bn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 5 units
XMfeedc bp an nfeed VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ cascode
XMpr bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ PMOS diode, 5 units of 2 uA
XMbpoff bp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the PMOS mirror off

* IB_CAS, IB_REP, IB_CMP sources
XMcas IB_CAS bp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 10 uA
XMrep IB_REP bp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 10 uA
XMcmp IB_CMP bp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   $ 20 uA

* constant-gm core
XMp1 ac bpc VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ 10 uA
XMp2 bpc bpc VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ PMOS diode, 10 uA
XRc ac bc VSS sky130_fd_pr__res_high_po w=0.69 l=20.12   $ 10 kohm, sets the cascode headroom
XMn1c bc ac nc1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ cascode
XMn1_0 nc1 bc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit of 5 uA
XMn1_1 nc1 bc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit of 5 uA
XMn2_0 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_1 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_2 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_3 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_4 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_5 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_6 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XMn2_7 bpc bc sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4
XRs sn2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=16   $ sets gm of XMn1 near 1/Rs

* IB_INV and IB_M3 sinks
XMinv ninv bc VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   $ 50 uA
XMinvc IB_INV ac ninv VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   $ cascode
XMm3 nm3 bc VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 20 uA
XMm3c IB_M3 ac nm3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ cascode

* IB_BUF source
XMbuf IB_BUF bpc VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54   $ 50 uA

* core power-down
XMbpcoff bpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbcoff bc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacoff ac enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
XMsense kick bc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of the core current
XMpull kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, under 1 uA
XMkick bpc kick nkick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kick
XMkicken nkick EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
