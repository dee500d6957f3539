* ARONA top level
.subckt arona_top VDD VSS RFIN RFOUT OUTP OUTN IREF REXT CLK EN DIFF CAL_DONE

* analog blocks
XBIAS VDD VSS IREF EN_A DIFF_A IB_INV IB_M3 IB_CAS IB_BUF IB_BAL IB_DAC IB_REP IB_CMP ITEST arona_bias
XDAC VDD VSS IB_DAC CODE0 CODE1 CODE2 CODE3 CODE4 IDAC_CORE IDAC_REP arona_dac
XCORE VDD VSS RFIN OUT IDAC_CORE IB_INV IB_M3 IB_CAS arona_core
XBUF VDD VSS OUT RFOUT IB_BUF arona_buffer
XBAL VDD VSS OUT OUTP OUTN IB_BAL DIFF_A EN_A arona_balun
XREP VDD VSS IDAC_REP IB_REP ITEST TEST REXT VREP VEXT arona_replica
XCMP VDD VSS VREP VEXT AZ LATCH IB_CMP CMP arona_comparator

* pin receivers
XBCLK CLK VSS VSS VDD VDD CLK_D sky130_fd_sc_hd__buf_2
XBEN EN VSS VSS VDD VDD EN_A sky130_fd_sc_hd__buf_2
XBDIFF DIFF VSS VSS VDD VDD DIFF_A sky130_fd_sc_hd__buf_2
XBCMP CMP VSS VSS VDD VDD CMP_D sky130_fd_sc_hd__buf_2

* drivers from the search to the analog blocks
XBC0 CODE0_L VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBC1 CODE1_L VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBC2 CODE2_L VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBC3 CODE3_L VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBC4 CODE4_L VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBAZ AZ_L VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_2
XBTEST TEST_L VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2
XBLATCH LATCH_L VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_2
XBDONE DONE_L VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

* search logic, Icarus through d_cosim
* The shim maps nodes by declaration order, MSB first: in = {clk, en, cmp}, out = {code[4:0], cal_done, az, test, latch}.
AIN [CLK_D EN_A CMP_D] [DCLK DEN DCMP] arona_adc
ASAR [DCLK DEN DCMP] [DC4 DC3 DC2 DC1 DC0 DDONE DAZ DTEST DLATCH] arona_sar
AOUT [DC4 DC3 DC2 DC1 DC0 DDONE DAZ DTEST DLATCH] [CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L DONE_L AZ_L TEST_L LATCH_L] arona_dac_bridge
* One threshold: a band between in_low and in_high reads as unknown, and Icarus counts 0 to x to 1 as two edges.
.model arona_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model arona_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model arona_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/arona_sar_cosim.vvp"] delay=100p

* wires between the blocks
XWIRES VSS VREP VEXT OUT IB_INV IB_M3 IB_CAS IB_BUF IB_BAL IB_DAC IB_REP IB_CMP ITEST IDAC_CORE IDAC_REP OUTP OUTN arona_wires
.ends

* ARONA estimated wire loads between the blocks
* The RF benches place this subcircuit too, so every bench loads the block
* pins alike.
.subckt arona_wires VSS VREP VEXT OUT IB_INV IB_M3 IB_CAS IB_BUF IB_BAL IB_DAC IB_REP IB_CMP ITEST IDAC_CORE IDAC_REP OUTP OUTN
Cw_vrep VREP VSS 20f    $ estimated wire load
Cw_vext VEXT VSS 20f    $ estimated wire load
Cw_out OUT VSS 30f    $ estimated wire load, core to buffer and balun
Cw_inv IB_INV VSS 40f    $ estimated wire load, bias to core
Cw_m3 IB_M3 VSS 40f    $ estimated wire load, bias to core
Cw_cas IB_CAS VSS 40f    $ estimated wire load, bias to core
Cw_buf IB_BUF VSS 40f    $ estimated wire load, bias to buffer
Cw_bal IB_BAL VSS 40f    $ estimated wire load, bias to balun
Cw_dac IB_DAC VSS 40f    $ estimated wire load, bias to DAC
Cw_rep IB_REP VSS 40f    $ estimated wire load, bias to replica
Cw_cmp IB_CMP VSS 40f    $ estimated wire load, bias to comparator
Cw_itest ITEST VSS 40f    $ estimated wire load, bias to replica
Cw_idac IDAC_CORE VSS 60f    $ estimated wire load, DAC to core
Cw_idrep IDAC_REP VSS 30f    $ estimated wire load, DAC to replica
Cw_outp OUTP VSS 20f    $ estimated wire load, balun to pin
Cw_outn OUTN VSS 20f    $ estimated wire load, balun to pin, routed as OUTP's twin
.ends
