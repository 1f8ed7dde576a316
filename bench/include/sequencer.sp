* WITMIN LOGIC IN D_COSIM
* Vector bits follow the wrapper ports, most significant bit first:
* inputs [mode flag7 .. flag0 en rst_n clk] = din[11:0],
* outputs [pd_max pd_min multi valid win2 win1 win0 ready cell_pre pre pd] = dout[10:0].
* Each bench drives MODE (1 selects the maximum array).
* A missing .vvp only gives a warning and leaves PD_LV, PDMIN_LV, PDMAX_LV, PRE_LV and CPRE_LV low
* (both arrays awake), so a bench must measure an edge of PD_LV before it trusts a figure.
actl_logic [ctl_mode_d ctl_flag7_d ctl_flag6_d ctl_flag5_d ctl_flag4_d ctl_flag3_d ctl_flag2_d ctl_flag1_d
+ ctl_flag0_d ctl_en_d ctl_rst_n_d ctl_clk_d]
+ [ctl_pdmax_d ctl_pdmin_d ctl_multi_d ctl_valid_d ctl_win2_d ctl_win1_d ctl_win0_d ctl_ready_d ctl_cpre_d
+ ctl_pre_d ctl_pd_d] ctl_cosim
.model ctl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/witmin_cosim.vvp"] delay=100p

* INPUT BRIDGES
* One threshold at vddd/2 so that a clock edge never passes an unknown state,
* which Icarus would take for an extra posedge.
actl_in [CLK EN MODE RST_N FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7]
+ [ctl_clk_d ctl_en_d ctl_mode_d ctl_rst_n_d ctl_flag0_d ctl_flag1_d ctl_flag2_d ctl_flag3_d ctl_flag4_d
+ ctl_flag5_d ctl_flag6_d ctl_flag7_d] ctl_adc
.model ctl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* OUTPUT BRIDGES
actl_out [ctl_pd_d ctl_pre_d ctl_cpre_d ctl_ready_d ctl_win0_d ctl_win1_d ctl_win2_d ctl_valid_d ctl_multi_d
+ ctl_pdmin_d ctl_pdmax_d]
+ [ctl_pd_drive ctl_pre_drive ctl_cpre_drive ctl_ready_drive ctl_win0_drive ctl_win1_drive ctl_win2_drive
+ ctl_valid_drive ctl_multi_drive ctl_pdmin_drive ctl_pdmax_drive] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

* DRIVER RESISTANCE
rctl_pd ctl_pd_drive PD_LV 1k
rctl_pre ctl_pre_drive PRE_LV 1k
rctl_cpre ctl_cpre_drive CPRE_LV 1k
rctl_ready ctl_ready_drive READY 1k
rctl_win0 ctl_win0_drive WIN0 1k
rctl_win1 ctl_win1_drive WIN1 1k
rctl_win2 ctl_win2_drive WIN2 1k
rctl_valid ctl_valid_drive VALID 1k
rctl_multi ctl_multi_drive MULTI 1k
rctl_pdmin ctl_pdmin_drive PDMIN_LV 1k
rctl_pdmax ctl_pdmax_drive PDMAX_LV 1k
