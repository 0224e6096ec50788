.subckt ctrl clk rst_n en gain_lo dec on cal fast lo strobe d5 d4 d3 d2 d1 d0 ready

* INPUT BRIDGES
* One threshold at vdd/2 with no unknown band, because a clock edge that passes through x gives
* Icarus two rising edges. Every delay is set, since XSPICE defaults to 1 ns.
actrl_in [clk rst_n en gain_lo dec] [clk_d rst_n_d en_d gain_lo_d dec_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RX_CTRL IN ICARUS
* Built by make. Signoff replaces $ROOT with the project's root.
actrl [clk_d rst_n_d en_d gain_lo_d dec_d]
+ [on_d cal_d fast_d lo_d strobe_d d5_d d4_d d3_d d2_d d1_d d0_d ready_d] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_ctrl.vvp"] delay=100p

* OUTPUT BRIDGES
actrl_out [on_d cal_d fast_d lo_d strobe_d d5_d d4_d d3_d d2_d d1_d d0_d ready_d]
+ [on_a cal_a fast_a lo_a strobe_a d5_a d4_a d3_a d2_a d1_a d0_a ready_a] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* DRIVER RESISTANCE
ron on_a on 1k
rcal cal_a cal 1k
rfast fast_a fast 1k
rlo lo_a lo 1k
rstrobe strobe_a strobe 1k
rd5 d5_a d5 1k
rd4 d4_a d4 1k
rd3 d3_a d3 1k
rd2 d2_a d2 1k
rd1 d1_a d1 1k
rd0 d0_a d0 1k
rready ready_a ready 1k

.ends ctrl
