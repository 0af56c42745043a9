.subckt steer_seq_cosim VDD VSS CLK RST_N
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8 OFF9 OFF10 OFF11 OFF12 OFF13 OFF14 OFF15 OFF16
+ CALEN0 CALEN1 CALEN2 CALEN3 CALEN4 CALEN5 CALEN6 CALEN7 CALEN8 CALEN9 CALEN10 CALEN11 CALEN12 CALEN13 CALEN14 CALEN15 CALEN16
+ SAMP0 SAMP1 SAMP2 SAMP3 SAMP4 SAMP5 SAMP6 SAMP7 SAMP8 SAMP9 SAMP10 SAMP11 SAMP12 SAMP13 SAMP14 SAMP15 SAMP16
+ PRESET PRECAL

* clock and reset into the logic
* equal thresholds leave no unknown band, since Icarus would take a clock going
* 0, x, 1 as two rising edges
ain [CLK RST_N] [clk_d rst_n_d] steer_seq_in  $ 10 ps, well inside a kit flop's clock to q
.model steer_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer rtl in icarus
* Icarus lists the input ports first and the output ports after them, in the
* order of the module header, each vector from its most significant bit
aseq [clk_d rst_n_d
+ T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0]
+ [sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ off16_d off15_d off14_d off13_d off12_d off11_d off10_d off9_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d
+ calen16_d calen15_d calen14_d calen13_d calen12_d calen11_d calen10_d calen9_d calen8_d calen7_d calen6_d calen5_d calen4_d calen3_d calen2_d calen1_d calen0_d
+ samp16_d samp15_d samp14_d samp13_d samp12_d samp11_d samp10_d samp9_d samp8_d samp7_d samp6_d samp5_d samp4_d samp3_d samp2_d samp1_d samp0_d
+ preset_d precal_d] steer_seq_rtl  $ 400 ps stands for a kit flop's clock to q and an output buffer
.model steer_seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/steer_seq.vvp"]
+ delay=400p)

* outputs at full swing
asel [sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0] steer_seq_out  $ 100 ps edges, a kit flop's output slew
aoff [off15_d off14_d off13_d off12_d off11_d off10_d off9_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d]
+ [OFF15 OFF14 OFF13 OFF12 OFF11 OFF10 OFF9 OFF8 OFF7 OFF6 OFF5 OFF4 OFF3 OFF2 OFF1 OFF0] steer_seq_out  $ as sel
acalen [calen15_d calen14_d calen13_d calen12_d calen11_d calen10_d calen9_d calen8_d calen7_d calen6_d calen5_d calen4_d calen3_d calen2_d calen1_d calen0_d]
+ [CALEN15 CALEN14 CALEN13 CALEN12 CALEN11 CALEN10 CALEN9 CALEN8 CALEN7 CALEN6 CALEN5 CALEN4 CALEN3 CALEN2 CALEN1 CALEN0] steer_seq_out  $ as sel
asamp [samp15_d samp14_d samp13_d samp12_d samp11_d samp10_d samp9_d samp8_d samp7_d samp6_d samp5_d samp4_d samp3_d samp2_d samp1_d samp0_d]
+ [SAMP15 SAMP14 SAMP13 SAMP12 SAMP11 SAMP10 SAMP9 SAMP8 SAMP7 SAMP6 SAMP5 SAMP4 SAMP3 SAMP2 SAMP1 SAMP0] steer_seq_out  $ as sel
apreset [preset_d precal_d] [PRESET PRECAL] steer_seq_out  $ as sel
.model steer_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p)

* Icarus takes the reset only on an edge of RST_N, which the bench gives it just after
* time zero, and its outputs read 0 until then and in the operating point. Until the
* reset state leaves the logic, 0.5 ns, the spare's reset state is given here, or the
* operating point would leave CAL with no cell and the bias would start far off
vinit init_a 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
ainit [init_a] [init_d] steer_seq_in
aspare_off [off16_d init_d] off16_o steer_seq_or
aspare_calen [calen16_d init_d] calen16_o steer_seq_or
aspare_samp [samp16_d init_d] samp16_o steer_seq_or
.model steer_seq_or d_or(rise_delay=1p fall_delay=1p)
aspare [off16_o calen16_o samp16_o] [OFF16 CALEN16 SAMP16] steer_seq_out  $ as sel

.ends steer_seq_cosim
