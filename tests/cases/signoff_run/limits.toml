kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 66
unit = "dBohm"
about = "differential output over photocurrent, at 1 MHz"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1
unit = "dB"
about = "largest rise of the transimpedance above its 1 MHz value"

[[spec]]
name = "link"
figure = "link.bit_errors"
max = 0
unit = "bits"
about = "bit errors of the whole channel"

[[spec]]
name = "dac_step"
figure = "dac.step_max_mv"
max = 8
unit = "mV"
samples = 3
about = "largest output change between adjacent offset DAC codes"

[[spec]]
name = "offset_untrimmed"
figure = "dac.offset_untrimmed_mv"
stretch = true
samples = 3
statistic = "3sigma"
unit = "mV"
about = "output offset with the DAC at zero, mean and 3 sigma"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
max = 10
unit = "%"
about = "model bandwidth against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "failed checks of the trim logic's bench"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack"
