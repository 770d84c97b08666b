* ----------------------------------------------------------------------------
* channel.spice                        Todrik two-bin pixel channel, top level
* ----------------------------------------------------------------------------

.subckt channel spad phi phib vtarget reset cal_start read out_early out_late
+ code0 code1 code2 code3 code4 code5 cal_done vdd18 vdd33 vss

* ---------------------------------------------------------------- photon path
xphoton    spad inject spad_block read phi phib vs
+          rst_early rst_early_b rst_late rst_late_b vcap_early vcap_late
+          vdd18 vdd33 vss                                            photon_path
xfollow_early vcap_early out_early read ib_fol_early vdd33 vss        follower
xfollow_late  vcap_late  out_late  read ib_fol_late  vdd33 vss        follower

* ---------------------------------------------------------------- trim path
xvs_path   code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 vss vs_path
xcomp      vcap_early vcap_late vtarget autozero_hv autozero_hv_b strobe_hv strobe_hv_b
+          comp_enable_hv comp_enable_hv_b ib_comp decision vdd33 vdd18 vss comparator
xreceiver  phi phib rx_enable ib_rx clk vdd18 vss                     receiver
xbias      read comp_enable rx_enable ib_dac ib_buf ib_comp ib_fol_early ib_fol_late
+          ib_rx vdd18 vss                                            bias

* ---------------------------------------------------------------- level shifters
xup_rst_early rst_early_lv rst_early rst_early_b vdd18 vdd33 vss      level_up
xup_rst_late  rst_late_lv  rst_late  rst_late_b  vdd18 vdd33 vss      level_up
xup_zero      autozero     autozero_hv    autozero_hv_b    vdd18 vdd33 vss level_up
xup_strobe    strobe       strobe_hv      strobe_hv_b      vdd18 vdd33 vss level_up
xup_enable    comp_enable  comp_enable_hv comp_enable_hv_b vdd18 vdd33 vss level_up

* ---------------------------------------------------------------- search logic
* The trim search runs as Verilator code through d_cosim.  Its pins enter and
* leave through kit buffers, so no bridge drives an analog node.
xin_clk    clk       vss vss vdd18 vdd18 clk_buf       sky130_fd_sc_hd__buf_2
xin_reset  reset     vss vss vdd18 vdd18 reset_buf     sky130_fd_sc_hd__buf_2
xin_start  cal_start vss vss vdd18 vdd18 cal_start_buf sky130_fd_sc_hd__buf_2
xin_dec    decision  vss vss vdd18 vdd18 decision_buf  sky130_fd_sc_hd__buf_2

asearch_in [clk_buf reset_buf cal_start_buf decision_buf]
+          [d_clk d_reset d_cal_start d_decision] search_adc
asearch    [d_clk d_reset d_cal_start d_decision]
+          [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_cal_done d_spad_block
+           d_rx_enable d_comp_enable d_rst_early d_rst_late d_autozero d_strobe d_inject]
+          null search_logic
asearch_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_cal_done d_spad_block
+           d_rx_enable d_comp_enable d_rst_early d_rst_late d_autozero d_strobe d_inject]
+          [b_code0 b_code1 b_code2 b_code3 b_code4 b_code5 b_cal_done b_spad_block
+           b_rx_enable b_comp_enable b_rst_early b_rst_late b_autozero b_strobe b_inject]
+          search_dac

xout_code0 b_code0       vss vss vdd18 vdd18 code0       sky130_fd_sc_hd__buf_2
xout_code1 b_code1       vss vss vdd18 vdd18 code1       sky130_fd_sc_hd__buf_2
xout_code2 b_code2       vss vss vdd18 vdd18 code2       sky130_fd_sc_hd__buf_2
xout_code3 b_code3       vss vss vdd18 vdd18 code3       sky130_fd_sc_hd__buf_2
xout_code4 b_code4       vss vss vdd18 vdd18 code4       sky130_fd_sc_hd__buf_2
xout_code5 b_code5       vss vss vdd18 vdd18 code5       sky130_fd_sc_hd__buf_2
xout_done  b_cal_done    vss vss vdd18 vdd18 cal_done    sky130_fd_sc_hd__buf_2
xout_block b_spad_block  vss vss vdd18 vdd18 spad_block  sky130_fd_sc_hd__buf_2
xout_rx    b_rx_enable   vss vss vdd18 vdd18 rx_enable   sky130_fd_sc_hd__buf_2
xout_comp  b_comp_enable vss vss vdd18 vdd18 comp_enable sky130_fd_sc_hd__buf_2
xout_rste  b_rst_early   vss vss vdd18 vdd18 rst_early_lv sky130_fd_sc_hd__buf_2
xout_rstl  b_rst_late    vss vss vdd18 vdd18 rst_late_lv sky130_fd_sc_hd__buf_2
xout_zero  b_autozero    vss vss vdd18 vdd18 autozero    sky130_fd_sc_hd__buf_2
xout_strb  b_strobe      vss vss vdd18 vdd18 strobe      sky130_fd_sc_hd__buf_2
xout_inj   b_inject      vss vss vdd18 vdd18 inject      sky130_fd_sc_hd__buf_2

.model search_adc adc_bridge(in_low=0.6 in_high=1.2 rise_delay=20p fall_delay=20p)
.model search_logic d_cosim(simulation="$ROOT/build/cosim/trim_search.so" delay=150p)
.model search_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9
+                            input_load=1f t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- wire estimates
* Routing between blocks, from the floor plan: 0.2 fF/um for the lengths noted
cw_spad       spad         vss  10f   $ 50 um
cw_inject     inject       vss  6f    $ 30 um
cw_block      spad_block   vss  6f
cw_rst_early  rst_early    vss  6f
cw_rst_earlyb rst_early_b  vss  6f
cw_rst_late   rst_late     vss  6f
cw_rst_lateb  rst_late_b   vss  6f
cw_zero       autozero_hv  vss  6f
cw_zerob      autozero_hv_b vss 6f
cw_strobe     strobe_hv    vss  6f
cw_strobeb    strobe_hv_b  vss  6f
cw_enable     comp_enable_hv vss 6f
cw_enableb    comp_enable_hv_b vss 6f
cw_decision   decision     vss  4f
cw_clk        clk          vss  6f
cw_read       read         vss  20f   $ pin to front end, followers, bias
cw_ib_dac     ib_dac       vss  4f
cw_ib_buf     ib_buf       vss  4f
cw_ib_comp    ib_comp      vss  8f
cw_ib_fe      ib_fol_early vss  8f
cw_ib_fl      ib_fol_late  vss  8f
cw_ib_rx      ib_rx        vss  4f
cw_code0      code0        vss  6f
cw_code1      code1        vss  6f
cw_code2      code2        vss  6f
cw_code3      code3        vss  6f
cw_code4      code4        vss  6f
cw_code5      code5        vss  6f
cw_phi        phi          vss  20f   $ clock spine share
cw_phib       phib         vss  20f

.ends channel
