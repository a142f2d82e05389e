# Limits of the datasheet generator's test case, in the form of signoff/haush.limits.toml
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "hold_error"
figure = "hold.error_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_mv"
min = -4.0
max = 4.0
samples = 2
unit = "mV"

[[spec]]
name = "offset_untrimmed"
figure = "offset.untrimmed_mv"
stretch = true
samples = 2
unit = "mV"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 2.5
corners = ["tt"]
unit = "mW"

[[spec]]
name = "stability_dm"
figure = "stability.dm_phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 0.2
unit = "mV"
