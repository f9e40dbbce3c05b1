include = "tests/cases/signoff_run/limits.toml"
name = "rxfe"

[[corner]]
name = "ss_hot_rlow"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "output_common_mode"
figure = "ac.out_cm_v"
min = 0.85
max = 1.35
unit = "V"
about = "common mode of outp and outn into the CDR"
