* sequencer and decimator joined to the analog macro

* 1 MHz clock into the logic's clock pin, 1 ns edges through 1 kohm, loaded by a pin's 3 fF
Vclk clk_source 0 dc 0 pulse(0 {vddd} {clk_delay} 1n 1n 499n 1u)
Rclk clk_source clk_logic 1k
Cclk_pin clk_logic 0 3f

* reset released at 0.3 us, continuous mode off
Vrst rst_source 0 dc 0 pwl(0 0 0.3u 0 0.301u {vddd})
Vcontinuous continuous_source 0 dc 0

* logic in Icarus; the input bridges delay each edge by 1 ns, about a register's clock-to-output
* time, and the stdcell drivers below add their own
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]
Alogic_in [clk_logic rst_source start_source continuous_source ready_load bit_load]
+ [d_clk d_rst_n d_start d_continuous d_ready d_bit] logic_in
Alogic [d_clk d_rst_n d_start d_continuous d_ready d_bit]
+ [d_enable d_run d_clk_analog d_done d_fault d_overheat d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6
+ d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] logic
Alogic_out [d_enable d_run d_clk_analog d_done] [enable_logic run_logic clk_analog_logic done_logic] logic_out

* output drivers of the logic into the analog macro
Xenable_driver enable enable_logic vddd 0 sg13g2_buf_2
Xrun_driver run run_logic vddd 0 sg13g2_buf_2
Xclk_driver clk clk_analog_logic vddd 0 sg13g2_buf_2
Rdone done_logic 0 1meg
