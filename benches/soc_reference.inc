* SOC REFERENCE CURRENT
* The SoC's reference follows BIAS_REQ and reaches 10 uA within 0.5 us of it.
ebias_copy bias_copy 0 bias_en 0 1
rbias_filter bias_copy bias_filter 50k
cbias_filter bias_filter 0 2p
bibias 0 ibias_source i = 10u * min(max(v(bias_filter) / {vddd}, 0), 1)
vibias ibias_source ibias 0
