* SEQUENCER IN RUN
* The sequencer is static during these runs, so its outputs come from sources. hold_cm
* is released after 1 us, as WAKE would, so the filter starts from common mode.
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 1k
vclk_en clk_en_source 0 {vddd}
rclk_en clk_en_source clk_en 1k
vhold_cm hold_cm_source 0 pwl(0 {vddd} 1u {vddd} 1.0003u 0)
rhold_cm hold_cm_source hold_cm 1k

* SOC REFERENCE CURRENT
iibias 0 ibias pwl(0 0 0.4u 10u)
